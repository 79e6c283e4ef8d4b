rxfe swing: output limiting for steps of 0.5 mA from a 0.5 mA mean
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

* supply
vcc vcc 0 {vdd}

* photodiode: 0.5 mA mean, a step to 1 mA and one to 0, 25 ps 10-90 % edges
ipd 0 pd pwl(0 0.5m 0.5n 0.5m 0.531n 1m 1.5n 1m 1.531n 0 2.5n 0)
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
tran 1p 2.5n 0 2p
let vdiff = v(outp) - v(outn)
* settled levels, after the edges' overshoot
meas tran swing_high_v avg vdiff from=1.1n to=1.5n
meas tran swing_low_v avg vdiff from=2.1n to=2.5n
let swing_v = (swing_high_v - swing_low_v) / 2
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
echo "swing_v = $&swing_v"
.endc
.end
