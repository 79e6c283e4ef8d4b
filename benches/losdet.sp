losdet: thresholds and hysteresis from slow ramps at the tap, PRBS7 calibration, power
.include cells/losdet.sp

* stage 1 of the limiting amplifier, stand-in with la's figures at tt (doc/la.rst, "Interface to the detector")
.param tap_cm = 1.54
.param tap_r = 255
.param tap_gain = 3.03
.param tap_pole = 25e9
.param zt = 1330

* calibration level, ramp, presets
.param cal_uapp = 8
.param cal_mv = {cal_uapp * zt * tap_gain / 2000}
.param ramp_low = 4m ramp_high = 35m ramp_up = 12u
.param ramp_on = 0 prbs_on = 0
.param average_preset = 0 reference_preset = 0

* supplies, the detector's own for its power
vcc vcc 0 {vdd}
vccdet vccdet 0 {vdd}
vdd vdd 0 {vdd_logic}

* bias
xbias vbt vbs vcc gnd ptat
cw_vbt vbt gnd 14f
cw_vbs vbs gnd 14f

* code
vth0 th0 0 0
vth1 th1 0 0

* tap drive: a DC level, a slow exponential ramp up and down, or PRBS7
vlevel level 0 dc 0 ac 1
bramp ramp 0 v = 'time < ramp_up ? ramp_low * exp(ln(ramp_high / ramp_low) * time / ramp_up) : ramp_low * exp(ln(ramp_high / ramp_low) * (2 - time / ramp_up))'
.include benches/prbs7_unit.inc
bdrive drive 0 v = 'v(level) + ramp_on * v(ramp) + prbs_on * cal_mv * 1e-3 * v(prbs)'
etapp sourcep 0 vol = 'tap_cm + v(drive) / 2'
etapn sourcen 0 vol = 'tap_cm - v(drive) / 2'
rtapp sourcep tapp {tap_r}
rtapn sourcen tapn {tap_r}
ctapp tapp 0 {1 / (6.2832 * tap_pole * tap_r)}
ctapn tapn 0 {1 / (6.2832 * tap_pole * tap_r)}
vsensep tapp inputp 0

* the stand-in's figures, read back in the control block
vzt zt_value 0 {zt}
vgain gain_value 0 {tap_gain}
vcal cal_value 0 {cal_mv}

* The detector's offset servo would cancel a DC level at the tap, so it is held at its
* dark operating point once that is found (hold falls from 1 Tohm to 1 ohm).
.param hold = 1e12 servo_hold = 0
vhold held 0 {servo_hold}
rhold held xdet.servo {hold}

xdet inputp tapn th0 th1 det vbt vccdet vdd gnd losdet
cdet det gnd 5f

.ic v(xdet.average) = {average_preset} v(xdet.reference) = {reference_preset}
.save v(xdet.servo) v(xdet.gainp) v(xdet.gainn) v(xdet.gain_ep) v(xdet.gain_en) v(xdet.limitp) v(xdet.limitn)
+ v(xdet.limit_e) v(xdet.follower_top) v(xdet.servo_source) v(xdet.correction) v(xdet.tail) v(xdet.sense) v(xdet.refsense)
+ v(zt_value) v(gain_value) v(cal_value) v(level) v(vccdet) v(vdd) v(tapp) v(tapn) i(vsensep) v(det) v(xdet.average) v(xdet.reference)
+ v(xdet.rect_gain) v(xdet.rect_limit) v(xdet.dummy_gain) v(xdet.dummy_limit) i(vccdet) i(vdd)

.control
op
let logic = v(vdd)
set logic = "$&logic"
let scale = 2e3 / (v(zt_value) * v(gain_value))
set scale = "$&scale"
set cal_mv = "$&v(cal_value)"
set average_dark = "$&v(xdet.average)"
set reference_dark = "$&v(xdet.reference)"
set servo_dark = "$&v(xdet.servo)"

* largest HBT collector-emitter voltage and largest voltage on an sg13_lv device, dark
let vce = vector(8)
let vce[0] = v(xdet.gainn) - v(xdet.gain_ep)
let vce[1] = v(xdet.gainp) - v(xdet.gain_en)
let vce[2] = v(xdet.limitn) - v(xdet.limit_e)
let vce[3] = v(xdet.limitp) - v(xdet.limit_e)
let vce[4] = v(xdet.follower_top) - v(xdet.rect_gain)
let vce[5] = v(vccdet) - v(xdet.rect_limit)
let vce[6] = v(xdet.follower_top) - v(xdet.dummy_gain)
let vce[7] = v(vccdet) - v(xdet.dummy_limit)
let vce_max_v = vecmax(vce)
let lv = vector(7)
let lv[0] = v(xdet.rect_limit)
let lv[1] = v(xdet.dummy_limit)
let lv[2] = v(xdet.average)
let lv[3] = v(xdet.servo_source)
let lv[4] = v(xdet.correction)
let lv[5] = v(xdet.tail) - v(xdet.sense)
let lv[6] = v(xdet.tail) - v(xdet.refsense)
let lv_vmax_v = vecmax(lv)
echo "vce_max_v = $&vce_max_v"
echo "lv_vmax_v = $&lv_vmax_v"
alterparam servo_hold = $servo_dark
alterparam hold = 1
reset

* load on each tap at 5 GHz
ac lin 1 5e9 5e9
let tap_c_ff = imag(i(vsensep) / v(tapp)) / (2 * pi * 5e9) * 1e15
echo "tap_c_ff = $&tap_c_ff"

* rectified reading against a DC level
dc vlevel 0 60m 0.25m
let reading = (v(xdet.rect_gain) + v(xdet.rect_limit) - v(xdet.dummy_gain) - v(xdet.dummy_limit)) / 2
setplot dc1

* power in the dark
alterparam average_preset = $average_dark
alterparam reference_preset = $reference_dark
reset
tran 0.1n 20n
let power = -(i(vccdet) * v(vccdet) + i(vdd) * v(vdd))
meas tran p_w avg power from = 5n to = 20n
let p_mw = p_w * 1e3
echo "p_mw = $&p_mw"

* calibration: one PRBS7 period at the assert level of th = 01, read as the mean of the
* rectifiers' difference, first with the averaging nodes preset dark, then preset at the
* DC level that the first pass found
alterparam prbs_on = 1
reset
tran 2p 12.9n 0 5p
let reading = (v(xdet.rect_gain) + v(xdet.rect_limit) - v(xdet.dummy_gain) - v(xdet.dummy_limit)) / 2
meas tran prbs_reading avg reading from = 0.2n to = 12.9n
set prbs_reading = "$&prbs_reading"
setplot dc1
meas dc level_first find v(level) when reading = $prbs_reading
alter vlevel dc = $&level_first
op
set average_preset = "$&v(xdet.average)"
set reference_preset = "$&v(xdet.reference)"
alterparam average_preset = $average_preset
alterparam reference_preset = $reference_preset
reset
tran 2p 12.9n 0 5p
let reading = (v(xdet.rect_gain) + v(xdet.rect_limit) - v(xdet.dummy_gain) - v(xdet.dummy_limit)) / 2
meas tran prbs_reading avg reading from = 0.2n to = 12.9n
set prbs_reading = "$&prbs_reading"
setplot dc1
meas dc level_cal find v(level) when reading = $prbs_reading
let cal_ratio = $cal_mv / (level_cal * 1e3)
echo "cal_reading_v = $prbs_reading"
echo "cal_level_mv = $&level_cal"
echo "cal_ratio = $&cal_ratio"
set cal_ratio = "$&cal_ratio"

* thresholds: a slow ramp up and down at each code, LOS deasserting as det rises and
* asserting as it falls
alterparam prbs_on = 0
alterparam ramp_on = 1
alterparam average_preset = $average_dark
alterparam reference_preset = $reference_dark
foreach code 0 1 2 3
  reset
  alter vlevel dc = 0
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  let th0_v = bit0 * $logic
  let th1_v = bit1 * $logic
  alter vth0 dc = $&th0_v
  alter vth1 dc = $&th1_v
  tran 1n 24u 0 2n
  let tap = v(tapp) - v(tapn)
  meas tran deassert_v find tap when v(det) = 0.6 rise = 1
  meas tran assert_v find tap when v(det) = 0.6 fall = 1
  set deassert_$code = "$&deassert_v"
  set assert_$code = "$&assert_v"
end

* levels as PRBS7 amplitudes at the tap (mV) and at rxfe's input (uApp), code steps and
* hysteresis
let assert_00_mv = $assert_0 * 1e3 * $cal_ratio
let assert_01_mv = $assert_1 * 1e3 * $cal_ratio
let assert_10_mv = $assert_2 * 1e3 * $cal_ratio
let assert_11_mv = $assert_3 * 1e3 * $cal_ratio
let deassert_00_mv = $deassert_0 * 1e3 * $cal_ratio
let deassert_01_mv = $deassert_1 * 1e3 * $cal_ratio
let deassert_10_mv = $deassert_2 * 1e3 * $cal_ratio
let deassert_11_mv = $deassert_3 * 1e3 * $cal_ratio
let assert_00_uapp = assert_00_mv * $scale
let assert_01_uapp = assert_01_mv * $scale
let assert_10_uapp = assert_10_mv * $scale
let assert_11_uapp = assert_11_mv * $scale
let deassert_00_uapp = deassert_00_mv * $scale
let deassert_01_uapp = deassert_01_mv * $scale
let deassert_10_uapp = deassert_10_mv * $scale
let deassert_11_uapp = deassert_11_mv * $scale
let step_01_db = 20 * log10(assert_01_mv / assert_00_mv)
let step_10_db = 20 * log10(assert_10_mv / assert_01_mv)
let step_11_db = 20 * log10(assert_11_mv / assert_10_mv)
let hyst_00_db = 20 * log10(deassert_00_mv / assert_00_mv)
let hyst_01_db = 20 * log10(deassert_01_mv / assert_01_mv)
let hyst_10_db = 20 * log10(deassert_10_mv / assert_10_mv)
let hyst_11_db = 20 * log10(deassert_11_mv / assert_11_mv)
let steps = vector(3)
let steps[0] = step_01_db
let steps[1] = step_10_db
let steps[2] = step_11_db
let hysteresis = vector(4)
let hysteresis[0] = hyst_00_db
let hysteresis[1] = hyst_01_db
let hysteresis[2] = hyst_10_db
let hysteresis[3] = hyst_11_db
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let hyst_min_db = vecmin(hysteresis)
let hyst_max_db = vecmax(hysteresis)
echo "assert_00_mv = $&assert_00_mv"
echo "assert_01_mv = $&assert_01_mv"
echo "assert_10_mv = $&assert_10_mv"
echo "assert_11_mv = $&assert_11_mv"
echo "deassert_00_mv = $&deassert_00_mv"
echo "deassert_01_mv = $&deassert_01_mv"
echo "deassert_10_mv = $&deassert_10_mv"
echo "deassert_11_mv = $&deassert_11_mv"
echo "assert_00_uapp = $&assert_00_uapp"
echo "assert_01_uapp = $&assert_01_uapp"
echo "assert_10_uapp = $&assert_10_uapp"
echo "assert_11_uapp = $&assert_11_uapp"
echo "deassert_00_uapp = $&deassert_00_uapp"
echo "deassert_01_uapp = $&deassert_01_uapp"
echo "deassert_10_uapp = $&deassert_10_uapp"
echo "deassert_11_uapp = $&deassert_11_uapp"
echo "step_01_db = $&step_01_db"
echo "step_10_db = $&step_10_db"
echo "step_11_db = $&step_11_db"
echo "hyst_00_db = $&hyst_00_db"
echo "hyst_01_db = $&hyst_01_db"
echo "hyst_10_db = $&hyst_10_db"
echo "hyst_11_db = $&hyst_11_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
echo "hyst_min_db = $&hyst_min_db"
echo "hyst_max_db = $&hyst_max_db"
.endc
.end
