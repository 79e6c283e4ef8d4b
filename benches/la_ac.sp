rxfe la_ac: limiting amplifier and its offset loop behind rxfe, gain, bandwidth, input capacitance, levels, tap offset
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/la.sp
.include cells/laol.sp

* supply
vcc vcc 0 {vdd}

* photodiode: 10 uA mean, 150 fF, 25 ohm
ipd 0 pd dc 10u ac 1
cpd pd 0 150f
rpd pd in 25

* amplifier and loop, inputs through 0 V sources that read the input current
vinp outp inp dc 0
vinn outn inn dc 0
xla inp inn doutp doutn tapp tapn biasp biasn sq vbt vcc gnd la
xlaol doutp doutn biasp biasn vbt vcc gnd laol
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
let e1_v = v(xla.e1)
let tap_cm_v = (v(tapp) + v(tapn)) / 2
let e2_v = v(xla.e2)
let s2_cm_v = (v(xla.s2p) + v(xla.s2n)) / 2
let e3_cm_v = (v(xla.e3p) + v(xla.e3n)) / 2
let s3_cm_v = (v(xla.s3p) + v(xla.s3n)) / 2
let e4_v = v(xla.e4)
let t4_v = v(xla.t4)
let dout_cm_v = (v(doutp) + v(doutn)) / 2
let mute_v = v(xla.mute)
let laol_vref_v = v(xlaol.vref)
let laol_shift_cm_v = (v(xlaol.shiftp) + v(xlaol.shiftn)) / 2
let laol_source_v = v(xlaol.source)
let laol_int_cm_v = (v(xlaol.intp) + v(xlaol.intn)) / 2
foreach name bias_cm_v base_cm_v e1_v tap_cm_v e2_v s2_cm_v e3_cm_v s3_cm_v e4_v t4_v dout_cm_v mute_v laol_vref_v laol_shift_cm_v laol_source_v laol_int_cm_v
  let value = $name
  echo "$name = $&value"
end

* tails: the current sources' drains, and the output cascode's own drain-source
let tail_1 = v(xla.e1)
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
let la_bw_ghz = bw_hz / 1e9
let la_f_low_mhz = f_low_hz / 1e6
echo "gain_db = $&gain_db"
echo "la_bw_ghz = $&la_bw_ghz"
echo "la_f_low_mhz = $&la_f_low_mhz"
echo "tap_gain = $&tap_gain"
echo "peak_db = $&peak_db"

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
