* deck with a garbled wire load value
.subckt stage in out gnd
r1 in out 100
cw_out out gnd 1..0f
.ends
vin src 0 dc 0 ac 1
x1 src out 0 stage
.end
