rxfe la_noise: the limiting amplifier's own input-referred noise to 7 GHz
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
vccrx vcc_rx 0 {vdd}

* rxfe biases the amplifier and keeps its own loads, so its noise stays out of the figure
ipd 0 pd dc 10u
cpd pd 0 150f
rpd pd in 25
cloadp outp 0 50f
cloadn outn 0 50f

* The amplifier is driven through rxfe's own output resistance, 114 ohm a side,
* made noiseless. Its HBTs run without self-heating, as in la_ac.
vsrc drivep 0 dc 0 ac 1
esrc driven 0 drivep 0 -1
rdrivep drivep inp 114 noisy=0
rdriven driven inn 114 noisy=0
xrxbias vbp vbf vpd vcc_rx gnd rxbias
xla inp inn doutp doutn tapp tapn senp senn tail biasp biasn sq vbp vbf vpd vcc_rx gnd la selft=0
xlaol senp senn tail biasp biasn vbf vcc_rx gnd laol
vsq sq 0 dc 0

* loads
cdoutp doutp 0 50f
cdoutn doutn 0 50f

.control
op
* A dec sweep ends on its last grid point at or below the stop frequency, and the total
* integrates only to there. The grid starts at 7 kHz so that a point falls on 7 GHz.
noise v(doutp, doutn) vsrc dec 20 7e3 7.001e9 1
ac lin 1 100e6 100e6
let onoise_mv = noise2.onoise_total * 1e3
let la_gain = mag(v(doutp) - v(doutn)) / 2
let la_irn_mv = onoise_mv / la_gain
echo "la_irn_mv = $&la_irn_mv"
echo "onoise_mv = $&onoise_mv"
echo "la_gain = $&la_gain"
.endc
.end
