losdet settle: the detector's response to an amplitude step at the tap, up and down
.include cells/losdet.sp

* stage 1 of the limiting amplifier, stand-in with la's figures at tt (doc/la.rst, "Interface to the detector")
.param tap_cm = 1.54
.param tap_r = 255
.param tap_pole = 25e9

* A DC level reads as an NRZ signal of that amplitude: dark, then 50 mV (about four times
* the assert level at th = 11) from 20 ns, and dark again from 620 ns.
.param step_level = 50m

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}

* bias
xbias vbt vbs vcc gnd ptat
cw_vbt vbt gnd 14f
cw_vbs vbs gnd 14f

* code 11, the highest thresholds
vth0 th0 0 {vdd_logic}
vth1 th1 0 {vdd_logic}

* tap drive
vdrive drive 0 pwl(0 0 20n 0 20.1n {step_level} 620n {step_level} 620.1n 0)
etapp sourcep 0 vol = 'tap_cm + v(drive) / 2'
etapn sourcen 0 vol = 'tap_cm - v(drive) / 2'
rtapp sourcep tapp {tap_r}
rtapn sourcen tapn {tap_r}
ctapp tapp 0 {1 / (6.2832 * tap_pole * tap_r)}
ctapn tapn 0 {1 / (6.2832 * tap_pole * tap_r)}

* The detector's offset servo would cancel a DC level at the tap, so it is held at its
* dark operating point once that is found (hold falls from 1 Tohm to 1 ohm).
.param hold = 1e12 servo_hold = 0
vhold held 0 {servo_hold}
rhold held xdet.servo {hold}

xdet tapp tapn th0 th1 det vbt vcc vdd gnd losdet
cdet det gnd 5f

.save v(det) v(xdet.average) v(xdet.reference) v(xdet.servo)

.control
op
set servo_dark = "$&v(xdet.servo)"
alterparam servo_hold = $servo_dark
alterparam hold = 1
reset
tran 0.2n 1220n 0 1n
let difference = v(xdet.average) - v(xdet.reference)

* final values at the end of each step, and the last time the difference was outside 5 %
* of the step's size from them
meas tran dark_start avg difference from = 10n to = 20n
meas tran high_final avg difference from = 570n to = 620n
meas tran dark_final avg difference from = 1170n to = 1220n
let band_rise = abs(high_final - dark_start) * 0.05
let band_fall = abs(high_final - dark_final) * 0.05
let error_rise = abs(difference - high_final) - band_rise
let error_fall = abs(difference - dark_final) - band_fall
meas tran settled_rise when error_rise = 0 fall = last from = 20n to = 620n
meas tran settled_fall when error_fall = 0 fall = last from = 620n to = 1220n
meas tran det_rise when v(det) = 0.6 rise = 1 from = 20n
meas tran det_fall when v(det) = 0.6 fall = 1 from = 620n
let settle_rise_ns = (settled_rise - 20n) * 1e9
let settle_fall_ns = (settled_fall - 620n) * 1e9
let settle_ns = max(settle_rise_ns, settle_fall_ns)
let det_rise_ns = (det_rise - 20n) * 1e9
let det_fall_ns = (det_fall - 620n) * 1e9
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"
echo "det_rise_ns = $&det_rise_ns"
echo "det_fall_ns = $&det_fall_ns"
.endc
.end
