* deck using a device of a section it did not load
.lib devices.lib typ
.subckt stage in out gnd
x1 in out slowonly
cw_out out gnd 10f
.ends
x1 a b 0 stage
.end
