losdet noise: the tap's noise from rxfe and stage 1, seen through the detector's band limit
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/losdet.sp

* stage 1 of the limiting amplifier, stand-in with la's figures at tt (doc/la.rst, "Interface to the detector")
.param tap_cm = 1.54
.param tap_r = 255
.param tap_gain = 3.03
.param tap_pole = 25e9
* The amplifier's own input noise at its target, 0.6 mV to 7 GHz (7.2 nV/rtHz), as the
* thermal noise of one resistor in each input.
.param la_noise_r = 1.56k

* supplies
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}

* photodiode, dark
ipd 0 pd dc 0 ac 1
cpd pd 0 150f
rpd pd in 25

* rxfe's loads
cloadp outp 0 50f
cloadn outn 0 50f

* coupling capacitors and bias of the amplifier's input
ccouplep outp couplep 1.6p
ccouplen outn couplen 1.6p
rbiasp couplep bias 100k
rbiasn couplen bias 100k
vbias bias 0 1.3
rnoisep couplep inputp {la_noise_r}
rnoisen couplen inputn {la_noise_r}

* stage 1 to the tap
etapp sourcep 0 vol = 'tap_cm + tap_gain / 2 * (v(inputp) - v(inputn))'
etapn sourcen 0 vol = 'tap_cm - tap_gain / 2 * (v(inputp) - v(inputn))'
rtapp sourcep tapp {tap_r}
rtapn sourcen tapn {tap_r}
ctapp tapp 0 {1 / (6.2832 * tap_pole * tap_r)}
ctapn tapn 0 {1 / (6.2832 * tap_pole * tap_r)}

vth0 th0 0 0
vth1 th1 0 0
xdet tapp tapn th0 th1 det vbt vcc vdd gnd losdet

.control
op

* the detector's gain stage from the tap, at 100 MHz
ac lin 1 100e6 100e6
let stage_gain = mag((v(xdet.gainp) - v(xdet.gainn)) / (v(tapp) - v(tapn)))
set stage_gain = "$&stage_gain"

* noise at the tap, whole band
noise v(tapp, tapn) ipd dec 20 1e6 40e9 1
setplot noise2
let noise_tap_mv = onoise_total * 1e3
echo "noise_tap_mv = $&noise_tap_mv"

* noise at the gain stage's outputs, referred to the tap
noise v(xdet.gainp, xdet.gainn) ipd dec 20 1e6 40e9 1
setplot noise4
let noise_in_mv = onoise_total * 1e3 / $stage_gain
echo "stage_gain = $stage_gain"
echo "noise_in_mv = $&noise_in_mv"
.endc
.end
