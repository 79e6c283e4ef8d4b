rx los: loss of signal through the detector and the logic in d_cosim, then the squelch
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/rx.sp
.include cells/rx_logic.sp
.include cells/rxbias.sp
.include cells/la.sp
.include cells/laol.sp
.include cells/losdet.sp
.include benches/rx_state.inc

* Each operating point of the whole receiver leans on gmin stepping, which is lost at some
* corners (doc/failures.rst, "Operating points of the whole receiver"). A stronger shunt
* from every node keeps it at all of them.
.options rshunt=1e9

* The light is PRBS7 at 16 uApp, then from 70 ns at 7 uApp, just under the 8 uApp that code 01
* asserts at. The logic counts 4 cycles (tsel = 00) with the squelch enabled.
.param light_on = 16u light_low = 7u drop = 70n

* supplies
vcc vcc 0 {vdd}
vccrx vcc_rx 0 {vdd}
vdd vdd 0 {vdd_logic}

* photodiode: 10 uA mean, PRBS7 of the amplitude above, 150 fF, 25 ohm
.include benches/prbs7_los.inc
bpd 0 pd i = '10u + v(light) * (time < drop ? light_on : light_low) / 2'
cpd pd 0 150f
rpd pd in 25

* logic: 156.25 MHz, reset released at 5 ns, code 01, count 4, squelch enabled
vclk clk 0 pulse(0 {vdd_logic} 3.15n 100p 100p 3.1n 6.4n)
vrst rst_n 0 pwl(0 0 4.95n 0 5.05n {vdd_logic})
vsqen sq_en 0 {vdd_logic}
vtsel1 tsel1 0 0
vtsel0 tsel0 0 0
vth1 th1 0 0
vth0 th0 0 {vdd_logic}

* loads
cdoutp dout_p 0 50f
cdoutn dout_n 0 50f
rlos los 0 100k

* The detector's averaging nodes start at their level under 16 uApp, read 1 ns before the
* drop in a run of this bench at tt without presets (det rose at 53 ns and los cleared at
* 87 ns). From the dark they would take about 50 ns to reach it, and los would clear after
* the drop.
.ic v(xlosdet.average) = 1.161 v(xlosdet.reference) = 1.137

.save v(vdd) v(det) v(los) v(sq) v(dout_p) v(dout_n) v(clk) v(xlosdet.average) v(xlosdet.reference)
.csparam drop = {drop}
.control
* no separate op: a d_cosim instance runs once, so the transient's own operating point is its start
tran 5p 180n 0 10p
let half = v(vdd)[0] / 2
let before = drop - 1e-9

* levels before the drop and at the end
meas tran det_on_v find v(det) at=$&before
meas tran los_on_v find v(los) at=$&before
meas tran los_end_v find v(los) at=178n
echo "det_on_v = $&det_on_v"
echo "los_on_v = $&los_on_v"
echo "los_end_v = $&los_end_v"
* the averaging nodes before the drop, against their presets
meas tran average_on_v find v(xlosdet.average) at=$&before
meas tran reference_on_v find v(xlosdet.reference) at=$&before

* det's fall after the drop, and los's rise after it, in clock cycles
meas tran det_fall when v(det)=$&half fall=1 from=$&drop
meas tran los_set when v(los)=$&half rise=1 from=$&det_fall
let det_delay_ns = (det_fall - drop) * 1e9
let los_cycles = (los_set - det_fall) / 6.4e-9
echo "det_delay_ns = $&det_delay_ns"
echo "los_cycles = $&los_cycles"

* With tsel = 11 the count is 8192 cycles, and los comes on the 8194th edge after det falls.
let los_time_tsel11_us = (det_fall - drop + 8194 * 6.4e-9) * 1e6
echo "los_time_tsel11_us = $&los_time_tsel11_us"

* the squelched output over the last 15 ns
let dout = v(dout_p) - v(dout_n)
meas tran squelch_max max dout from=165n to=180n
meas tran squelch_min min dout from=165n to=180n
let squelch_mv = squelch_max * 1e3
let squelch_pp_mv = (squelch_max - squelch_min) * 1e3
echo "squelch_mv = $&squelch_mv"
echo "squelch_pp_mv = $&squelch_pp_mv"
.endc
.end
