rx rx_startup_10u: vcc and vdd from 0 V in 10 us, every HBT of rx from rest
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/rx.sp
.include cells/rxbias.sp
.include cells/la.sp
.include cells/laol.sp
.include cells/losdet.sp

* supplies, 0 V to their value in 10 us, then 40 us for the loops to settle
vcc vcc 0 pwl(0 0 10u {vdd})
vccrx vcc_rx 0 pwl(0 0 10u {vdd})
vdd vdd 0 pwl(0 0 10u {vdd_logic})
.csparam startup_stop = 50u
.csparam startup_step = 10n

.include benches/rx_startup_probe.inc
.end
