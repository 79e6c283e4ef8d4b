rxfe la_stab: the limiting amplifier's offset loop, opened at the bias wires
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/rxbias.sp
.include cells/la.sp
.include cells/laol.sp
.include benches/rx_state.inc

* Each operating point of the whole receiver leans on gmin stepping, which is lost at some
* corners (doc/failures.rst, "Operating points of the whole receiver"). A stronger shunt
* from every node keeps it at all of them.
.options rshunt=3e10

* supplies
vcc vcc 0 {vdd}
vccrx vcc_rx 0 {vdd}

* photodiode at 10 uA
ipd 0 pd dc 10u
cpd pd 0 150f
rpd pd in 25

* amplifier and loop, wired as in la_ac, with the bias wires split at the probes
vinp outp inp dc 0
vinn outn inn dc 0
xrxbias vbp vbf vpd vcc_rx gnd rxbias
xla inp inn doutp doutn tapp tapn senp senn tail biasp biasn sq vbp vbf vpd vcc_rx gnd la selft=0
xlaol senp senn tail biasxp biasxn vbf vcc_rx gnd laol
vsq sq 0 dc 0

* Tian's probe in both wires, driven in antiphase as in rxfe's own stab bench
vprobep biasxp biasp dc 0 ac 0
vproben biasxn biasn dc 0 ac 0
iprobep 0 biasxp dc 0 ac 0
iproben 0 biasxn dc 0 ac 0

* loads
cdoutp doutp 0 50f
cdoutn doutn 0 50f

.control
op
let bias_mv = (v(biasp) - v(biasn)) * 1e3
echo "bias_mv = $&bias_mv"

* voltage injection, then current injection, differential
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 20 10 1e9
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 10 1e9

* T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), v at the loop's end, i through the probe
let v1 = (ac1.v(biasxp) - ac1.v(biasxn)) / 2
let i1 = (ac1.i(vprobep) - ac1.i(vproben)) / 2
let v2 = (ac2.v(biasxp) - ac2.v(biasxn)) / 2
let i2 = (ac2.i(vprobep) - ac2.i(vproben)) / 2
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi

meas ac laol_dc_db find loop_db at=10
* The amplifier runs without self-heating here, since ngspice's AC analysis gives it the wrong
* sign. A DC sweep shows it adds 1.6 to 2.8 dB to the gain below 30 MHz, so the loop is taken
* to cross where its AC gain is -3 dB.
meas ac ugf_hz when loop_db=-3 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let laol_ugf_khz = ugf_hz / 1e3
let laol_pm_deg = 180 + phase_deg
echo "laol_dc_db = $&laol_dc_db"
echo "laol_ugf_khz = $&laol_ugf_khz"
echo "laol_pm_deg = $&laol_pm_deg"
.endc
.end
