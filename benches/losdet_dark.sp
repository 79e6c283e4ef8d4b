losdet dark: offset and noise at the tap, on mismatch samples
.include cells/losdet.sp

* stage 1 of the limiting amplifier, stand-in with la's figures at tt (doc/la.rst, "Interface to the detector")
.param tap_cm = 1.54
.param tap_r = 255
.param tap_pole = 25e9
* the amplifier's residual offset at the tap, its 3 sigma target
.param tap_offset = 0.5m
* The tap's noise through the detector's gain stage, referred to the tap, rounded up from
* the losdet_noise bench (rxfe, the stand-in and the amplifier's input noise target).
.param dark_noise_mv = 5.8
.param noise_step = 20p

* ramp and presets
.param ramp_low = 3m ramp_high = 16m ramp_rise = 0.5u ramp_fall = 4u
.param ramp_on = 0 ramp_sign = 1 noise_on = 0
.param average_preset = 0 reference_preset = 0

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}

* bias
xbias vbt vbs vcc gnd ptat
cw_vbt vbt gnd 14f
cw_vbs vbs gnd 14f

* code: 00, stepped up to 11 during the noise run
vcode0 code0 0 dc 0 pwl(0 0 35n 0 35.1n {vdd_logic} 40n {vdd_logic} 40.1n 0 45n 0 45.1n {vdd_logic})
vcode1 code1 0 dc 0 pwl(0 0 40n 0 40.1n {vdd_logic})
bth0 th0 0 v = 'noise_on * v(code0)'
bth1 th1 0 v = 'noise_on * v(code1)'

* tap drive: a DC level, an exponential ramp up and down, or the offset with noise
* The ramp rises in ramp_rise only to set det, and the assert level is read as it falls.
* The comparator lags a falling level, so a faster fall reads a lower assert level.
* Unit gaussian noise held for noise_step; its gain is set in the control block so that
* the tap-referred noise at the gain stage's outputs is dark_noise_mv. Outside the noise
* run the step is made long, since every step is a breakpoint of the transient.
vlevel level 0 dc 0 ac 0
bramp ramp 0 v = 'time < ramp_rise ? ramp_low * exp(ln(ramp_high / ramp_low) * time / ramp_rise) : ramp_high * exp(ln(ramp_low / ramp_high) * (time - ramp_rise) / ramp_fall)'
vnoise unit 0 dc 0 trrandom(2 {noise_step} 0 1 0) ac 1

* The noise takes the shape of rxfe's output noise, fitted from its .noise spectrum as
* (1 + s/wz) / (1 + s/(Q w0) + s^2/w0^2) with f0 = 11.2 GHz, Q = 0.945 and fz = 7.1 GHz.
* The zero comes from the capacitor's current.
rshape unit shape_l 15.07
lshape shape_l shape 203p
vshape shape shape_c 0
cshape shape_c 0 1p
bshape shaped 0 v = 'v(shape) + 22.38 * i(vshape)'
enoise scaled 0 shaped 0 1
bdrive drive 0 v = 'v(level) + ramp_on * ramp_sign * v(ramp) + noise_on * (tap_offset + v(scaled))'
etapp sourcep 0 vol = 'tap_cm + v(drive) / 2'
etapn sourcen 0 vol = 'tap_cm - v(drive) / 2'
rtapp sourcep tapp {tap_r}
rtapn sourcen tapn {tap_r}
ctapp tapp 0 {1 / (6.2832 * tap_pole * tap_r)}
ctapn tapn 0 {1 / (6.2832 * tap_pole * tap_r)}

* figures read back in the control block
vdark dark_value 0 {dark_noise_mv}
vstep step_value 0 {noise_step}

* The detector's offset servo would cancel a DC level at the tap, so it is held at its
* dark operating point once that is found (hold falls from 1 Tohm to 1 ohm).
.param hold = 1e12 servo_hold = 0
vhold held 0 {servo_hold}
rhold held xdet.servo {hold}

xdet tapp tapn th0 th1 det vbt vcc vdd gnd losdet
cdet det gnd 5f

.ic v(xdet.average) = {average_preset} v(xdet.reference) = {reference_preset}
.save v(xdet.servo) v(level) v(dark_value) v(step_value) v(tapp) v(tapn) v(det)
+ v(xdet.average) v(xdet.reference) v(xdet.gainp) v(xdet.gainn)
+ v(xdet.rect_gain) v(xdet.rect_limit) v(xdet.dummy_gain) v(xdet.dummy_limit)

.control
op
set average_dark = "$&v(xdet.average)"
set reference_dark = "$&v(xdet.reference)"
set servo_dark = "$&v(xdet.servo)"
alterparam servo_hold = $servo_dark
alterparam hold = 1
set dark_noise_mv = "$&v(dark_value)"
set noise_step = "$&v(step_value)"

* noise gain: the held noise's spectrum, 2 ts sinc^2, through the tap and the gain stage
alterparam noise_on = 1
reset
ac lin 4000 25e6 100e9
let ts = $noise_step
let held = 2 * ts * (sin(pi * frequency * ts) / (pi * frequency * ts))^2
let response = mag(v(xdet.gainp) - v(xdet.gainn))^2
let stage_gain = mag(v(xdet.gainp)[0] - v(xdet.gainn)[0]) / mag(v(tapp)[0] - v(tapn)[0])
set stage_gain = "$&stage_gain"
let unit_in = sqrt(mean(real(held * response)) * length(frequency) * 25e6) / stage_gain
let noise_gain = $dark_noise_mv * 1e-3 / unit_in
echo "noise_gain = $&noise_gain"
set noise_gain = "$&noise_gain"

* rectified reading against a DC level of either sign, averaged, since the samples' offsets
* make the two differ
alterparam noise_on = 0
reset
dc vlevel 0 40m 0.5m
let reading = (v(xdet.rect_gain) + v(xdet.rect_limit) - v(xdet.dummy_gain) - v(xdet.dummy_limit)) / 2
dc vlevel 0 -40m -0.5m
let reading = (v(xdet.rect_gain) + v(xdet.rect_limit) - v(xdet.dummy_gain) - v(xdet.dummy_limit)) / 2
setplot dc1
let symmetric = (reading + dc2.reading) / 2

* this sample's assert level at th = 00, from ramps up and down of either sign
alterparam noise_step = 1
alterparam ramp_on = 1
alterparam average_preset = $average_dark
alterparam reference_preset = $reference_dark
reset
tran 1n 4.5u 0 2n
let tap = v(tapp) - v(tapn)
meas tran assert_positive find tap when v(det) = 0.6 fall = 1
set assert_positive = "$&assert_positive"
alterparam ramp_sign = -1
reset
tran 1n 4.5u 0 2n
let tap = v(tapn) - v(tapp)
meas tran assert_negative find tap when v(det) = 0.6 fall = 1
set assert_negative = "$&assert_negative"
let assert_00 = sqrt($assert_positive * $assert_negative)
set assert_00 = "$&assert_00"
alterparam ramp_sign = 1

* dark: offset and noise, det must stay low at every code
* Code 00 runs until 35 ns, then 01, 10 and 11 for 5 ns each. The reading is averaged from
* 20 ns, which gives 00 half the weight and each other code a sixth. det is checked from
* 30 ns, three averaging time constants after the dark presets.
alterparam ramp_on = 0
alterparam noise_on = 1
alterparam noise_step = $noise_step
reset
alter enoise gain = $noise_gain
tran 5p 50n 0 20p
let reading = (v(xdet.rect_gain) + v(xdet.rect_limit) - v(xdet.dummy_gain) - v(xdet.dummy_limit)) / 2
let input = (v(xdet.gainp) - v(xdet.gainn)) / $stage_gain
meas tran noise_rms rms input from = 20n to = 50n
meas tran dark_reading avg reading from = 20n to = 50n
meas tran det_max max v(det) from = 30n to = 50n
set dark_reading = "$&dark_reading"
set noise_rms = "$&noise_rms"
let det_high = det_max gt 0.6
set det_high = "$&det_high"
setplot dc1
meas dc dark_level find v(level) when symmetric = $dark_reading
let dark_margin_db = 20 * log10($assert_00 / dark_level)
let dark_level_mv = dark_level * 1e3
let noise_in_mv = $noise_rms * 1e3
echo "noise_in_mv = $&noise_in_mv"
echo "dark_level_mv = $&dark_level_mv"
echo "det_high = $det_high"
echo "dark_margin_db = $&dark_margin_db"
.endc
.end
