two drawn cells on a shared net, with a top wire on it
.subckt stage in out gnd
r1 in out 100
.ends stage
.subckt front in mid out gnd
xa in mid gnd stage
xb mid out gnd stage
.ends front
.subckt back in out gnd
r1 in n 1k
r2 n out 1k
.ends back
xf src mid outp 0 front
xk outp outb 0 back
xk2 outb outc 0 back
cw_outp outp 0 3f
.end
