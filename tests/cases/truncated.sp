* deck cut inside a subcircuit
.subckt stage in out gnd
r1 in out 100
cw_out out gnd 10f
vin src 0 dc 0 ac 1
