npn13G2 pair with self-heating: DC, AC and transient gains
* 0.6 mA a side, 260 ohm loads, Vce near 1 V, as the limiting amplifier's stage 1
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27
vcc vcc 0 2.5
rlp vcc cp 260
rln vcc cn 260
xqp cn bp e 0 npn13G2 Nx=1
xqn cp bn e 0 npn13G2 Nx=1
it e 0 1.2m
vbn bn 0 1.4
vbp bp 0 dc 1.4 ac 1 pwl(0 1.4 1n 1.4 1.02n 1.401)

.control
dc vbp 1.3995 1.4005 0.001
let out = v(cp) - v(cn)
let dc_gain = (out[1] - out[0]) / 0.001
echo "dc_gain = $&dc_gain"

ac dec 5 1e3 1e8
let gain = mag(v(cp) - v(cn))
meas ac ac_low find gain at=1e3
meas ac ac_high find gain at=1e8
echo "ac_low = $&ac_low"
echo "ac_high = $&ac_high"

tran 5p 100n
let step = v(cp) - v(cn)
meas tran early find step at=1.3n
meas tran late find step at=99n
let step_rise = late / early
echo "step_rise = $&step_rise"
.endc
.end
