* deck with a wire load missing its value
.subckt stage in out gnd
r1 in out 100
cw_out out gnd
.ends
x1 a b 0 stage
.end
