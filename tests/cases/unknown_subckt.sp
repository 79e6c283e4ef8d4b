* deck naming a subcircuit it never defines
.subckt stage in out gnd
r1 in out 100
cw_out out gnd 10f
.ends
vin src 0 dc 0 ac 1
x1 src out 0 stgae
.end
