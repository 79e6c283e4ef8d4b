rx rx_startup_1m: vcc and vdd from 0 V in 1 ms, every HBT of rx from rest
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/rx.sp
.include cells/rxbias.sp
.include cells/la.sp
.include cells/laol.sp
.include cells/losdet.sp

* supplies, 0 V to their value in 1 ms, then 40 us for the loops to settle
vcc vcc 0 pwl(0 0 1m {vdd})
vccrx vcc_rx 0 pwl(0 0 1m {vdd})
vdd vdd 0 pwl(0 0 1m {vdd_logic})
.csparam startup_stop = 1.04m
.csparam startup_step = 200n

.include benches/rx_startup_probe.inc
.end
