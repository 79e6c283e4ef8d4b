rxfe la_droop: droop at the limiting amplifier's tap over seven equal bits, rxfe's loop and the amplifier's together
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/rxbias.sp
.include cells/la.sp
.include cells/laol.sp
.include benches/rx_state.inc

* Each operating point of the whole receiver leans on gmin stepping, which is lost at some
* corners (doc/failures.rst, "Operating points of the whole receiver"). A stronger shunt
* from every node keeps it at all of them.
.options rshunt=1e9

* supplies
vcc vcc 0 {vdd}
vccla vcc_rx 0 {vdd}

* photodiode: 10 uA, the mean of 20 uApp, then a step to 20 uA at 1 ns, as a run of ones
* leaves the mean; 150 fF, 25 ohm
ipd 0 pd pwl(0 10u 1n 10u 1.02n 20u)
cpd pd 0 150f
rpd pd in 25

* amplifier and loop, no squelch
xrxbias vbp vbf vpd vcc_rx gnd rxbias
xla outp outn doutp doutn tapp tapn senp senn tail biasp biasn sq vbp vbf vpd vcc_rx gnd la
xlaol senp senn tail biasp biasn vbf vcc_rx gnd laol
vsq sq 0 0

* loads
cdoutp doutp 0 50f
cdoutn doutn 0 50f

.save v(tapp) v(tapn) v(outp) v(outn)
.control
tran 1p 2n 0 2p

* Stage 1 is linear at this level (about 40 mV at the tap), so the tap shows the coupling
* corner's droop that the limiting stages hide. The window is seven bits long and starts
* 150 ps after the step, once rxfe's edge has settled; a high-pass droop is a rate, so its
* place in the run does not matter. The figure is the change's size: an overshoot counts
* as much as a droop.
let tap = v(tapp) - v(tapn)
meas tran tap_before find tap at=0.95n
meas tran tap_start find tap at=1.16n
meas tran tap_end find tap at=1.86n
let tap_step_mv = (tap_start - tap_before) * 1e3
let droop_pct = abs(tap_start - tap_end) / abs(tap_start - tap_before) * 100
echo "tap_step_mv = $&tap_step_mv"
echo "droop_pct = $&droop_pct"

* rxfe's own outputs over the same window, for comparison
let front = v(outp) - v(outn)
meas tran front_before find front at=0.95n
meas tran front_start find front at=1.16n
meas tran front_end find front at=1.86n
let rxfe_droop_pct = (front_start - front_end) / (front_start - front_before) * 100
echo "rxfe_droop_pct = $&rxfe_droop_pct"
.endc
.end
