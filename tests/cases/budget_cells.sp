* two amplifier stages as a small core, for the budget-check tests
.subckt amp in out vcc gnd
xq out in e gnd npn
xre e gnd gnd res r=20
xrl vcc out gnd res r=400
.ends amp

.subckt core in outs outp vcc vbt gnd
xa in outs vcc gnd amp
xb outs outp vcc gnd amp
xm outp vbt gnd gnd nmos
.ends core

.subckt loop sen out gnd
xr sen g gnd res r=20k
xm out g gnd gnd nmos
cw_g g gnd 20f
.ends loop
