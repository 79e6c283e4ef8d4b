* deck with a wire load that lost its scale factor
.subckt stage in out gnd
r1 in out 100
cw_out out gnd 10
.ends
vin src 0 dc 0 ac 1
x1 src out 0 stage
.end
