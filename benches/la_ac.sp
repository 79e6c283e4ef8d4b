rxfe la_ac: limiting amplifier and its offset loop behind rxfe, gain, bandwidth, input capacitance, levels, tap offset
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

* supplies: the new blocks on their own source
vcc vcc 0 {vdd}
vccrx vcc_rx 0 {vdd}
.csparam vlogic={vdd_logic}

* photodiode: 10 uA mean, 150 fF, 25 ohm
ipd 0 pd dc 10u ac 1
cpd pd 0 150f
rpd pd in 25

* amplifier and loop, inputs through 0 V sources that read the input current
* The amplifier's HBTs run without self-heating: ngspice's AC analysis gives it the wrong sign
* (tests/test_thermal_ac.py). Physically it raises the gain below 30 MHz by 1.6 to 2.8 dB,
* which only lowers the corner that this bench reads.
vinp outp inp dc 0
vinn outn inn dc 0
xrxbias vbp vbf vpd vcc_rx gnd rxbias
xla inp inn doutp doutn tapp tapn senp senn tail biasp biasn sq vbp vbf vpd vcc_rx gnd la selft=0
xlaol senp senn tail biasp biasn vbf vcc_rx gnd laol
vsq sq 0 dc 0

* loads
cdoutp doutp 0 50f
cdoutn doutn 0 50f

* probe currents for the tap's differential output resistance, off in the first sweep
itapp 0 tapp dc 0 ac 0
itapn 0 tapn dc 0 ac 0

.control
op
let tap_offset_mv = (v(tapp) - v(tapn)) * 1e3
let dout_offset_mv = (v(doutp) - v(doutn)) * 1e3
echo "tap_offset_mv = $&tap_offset_mv"
echo "dout_offset_mv = $&dout_offset_mv"

* common mode of each node along the chain, and of the loop's inner nodes
let bias_cm_v = (v(biasp) + v(biasn)) / 2
let base_cm_v = (v(xla.bp) + v(xla.bn)) / 2
let follower_c_v = v(xla.fc)
let g1_cm_v = (v(xla.g1p) + v(xla.g1n)) / 2
let e1_v = v(tail)
let top1_v = v(xla.top1)
let tap_cm_v = (v(tapp) + v(tapn)) / 2
let e2_v = v(xla.e2)
let top2_v = v(xla.top2)
let s2_cm_v = (v(xla.s2p) + v(xla.s2n)) / 2
let e3_cm_v = (v(xla.e3p) + v(xla.e3n)) / 2
let top3_v = v(xla.top3)
let s3_cm_v = (v(senp) + v(senn)) / 2
let e4_v = v(xla.e4)
let t4_v = v(xla.t4)
let top4_v = v(xla.top4)
let dout_cm_v = (v(doutp) + v(doutn)) / 2
let mute_v = v(xla.mute)
let laol_tref_v = v(xlaol.tref)
let laol_shift_cm_v = (v(xlaol.shiftp) + v(xlaol.shiftn)) / 2
let laol_source_v = v(xlaol.source)
let laol_int_cm_v = (v(xlaol.intp) + v(xlaol.intn)) / 2
foreach name bias_cm_v base_cm_v follower_c_v g1_cm_v e1_v top1_v tap_cm_v e2_v top2_v s2_cm_v e3_cm_v top3_v s3_cm_v e4_v t4_v top4_v dout_cm_v mute_v laol_tref_v laol_shift_cm_v laol_source_v laol_int_cm_v
  let value = $name
  echo "$name = $&value"
end

* every HBT at the operating point, collector minus emitter
let vce_f = v(xla.fc) - v(xla.g1p)
let vce_l = v(xla.g1p) - v(xla.elp)
let vce_1 = v(tapn) - v(tail)
let vce_2 = v(xla.s2n) - v(xla.e2)
let vce_3 = v(senn) - v(xla.e3p)
let vce_4 = v(doutn) - v(xla.e4)
let vce_op_max_v = vce_f
foreach name vce_f vce_l vce_1 vce_2 vce_3 vce_4
  let value = $name
  echo "$name = $&value"
  if $name > vce_op_max_v
    let vce_op_max_v = $name
  end
end
echo "vce_op_max_v = $&vce_op_max_v"

* tails: the current sources' drains, and the output cascode's own drain-source
let tail_1 = v(tail)
let tail_2 = v(xla.e2)
let tail_3p = v(xla.e3p)
let tail_3n = v(xla.e3n)
let tail_4 = v(xla.t4)
let tail_4c = v(xla.e4) - v(xla.t4)
let tail_min_v = tail_1
foreach name tail_2 tail_3p tail_3n tail_4 tail_4c
  if $name < tail_min_v
    let tail_min_v = $name
  end
end
echo "tail_min_v = $&tail_min_v"

* the tap with the output muted: the loop must stay closed
alter vsq dc=$&vlogic
op
let tap_sq_mv = abs(v(tapp) - v(tapn)) * 1e3
let dout_sq_mv = (v(doutp) - v(doutn)) * 1e3
echo "tap_sq_mv = $&tap_sq_mv"
echo "dout_sq_mv = $&dout_sq_mv"
alter vsq dc=0

ac dec 40 1e3 100e9
let vin = v(inp) - v(inn)
let gain = db((v(doutp) - v(doutn)) / vin)
let tap = mag((v(tapp) - v(tapn)) / vin)

* bandwidth is searched upward from 100 MHz, the low corner downward
meas ac gain_db find gain at=100e6
let gain_rel = gain - gain_db
meas ac bw_hz when gain_rel=-3 fall=1 from=100e6
meas ac f_low_hz when gain_rel=-3 rise=last to=100e6
meas ac tap_gain find tap at=100e6
meas ac peak_db max gain_rel from=100e6 to=100e9
meas ac lf_peak_db max gain_rel from=1e3 to=100e6
let la_bw_ghz = bw_hz / 1e9
let la_f_low_mhz = f_low_hz / 1e6
echo "gain_db = $&gain_db"
echo "la_bw_ghz = $&la_bw_ghz"
echo "la_f_low_mhz = $&la_f_low_mhz"
echo "tap_gain = $&tap_gain"
echo "peak_db = $&peak_db"
echo "lf_peak_db = $&lf_peak_db"

* input capacitance of each side at 1 GHz, both plates of the coupling capacitor and the
* wire included. rxfe's outputs also carry a common-mode part, which the differential
* current and voltage leave out.
let ydiff = (i(vinp) - i(vinn)) / vin
let cin = imag(ydiff) / (2 * pi * frequency)
meas ac cin_f find cin at=1e9
let cin_ff = cin_f * 1e15
echo "cin_ff = $&cin_ff"

* tap output resistance per side, from opposite currents into the taps with the
* photodiode's drive off
alter ipd acmag=0
alter itapp acmag=1
alter itapn acmag=1
alter itapn acphase=180
ac lin 1 100e6 100e6
let tap_rout_ohm = mag(v(tapp) - v(tapn)) / 2
echo "tap_rout_ohm = $&tap_rout_ohm"
.endc
.end
