* the supply ramp of rx from rest, shared by rx_startup_10u and rx_startup_1m

* Each operating point of the whole receiver leans on gmin stepping, and so does the
* first step of a transient from rest. A stronger shunt from every node keeps it.
.options rshunt=1e9

* photodiode at 10 uA, 150 fF, 25 ohm
ipd 0 pd dc 10u
cpd pd 0 150f
rpd pd in 25

* logic inputs: no squelch, threshold code 01, on the logic supply
vsq sq 0 0
vth1 th1 0 0
eth0 th0 0 vdd 0 1

* loads
cloadp outp 0 50f
cloadn outn 0 50f
cdoutp dout_p 0 50f
cdoutn dout_n 0 50f

.save v(vcc) v(outp) v(outn) v(dout_p) v(dout_n) v(tapp) v(tapn) v(tail) v(senp) v(senn)
.save v(xcore.outs) v(xcore.outr) v(xcore.xtp.xs.ea) v(xcore.xtp.xs.eb) v(xcore.xtp.xr.ea)
.save v(xcore.xtp.xr.eb) v(xcore.xpa.ep) v(xcore.xpa.en) v(xcore.xpa.top)
.save v(xbias.base) v(xbias.collector) v(xbias.emitter)
.save v(xrxbias.base) v(xrxbias.collector) v(xrxbias.emitter) v(xrxbias.vbe_collector)
.save v(xla.fc) v(xla.g1p) v(xla.g1n) v(xla.elp) v(xla.eln) v(xla.s2p) v(xla.s2n) v(xla.e2)
.save v(xla.e3p) v(xla.e3n) v(xla.e4)
.save v(xlosdet.gainp) v(xlosdet.gainn) v(xlosdet.gain_ep) v(xlosdet.gain_en)
.save v(xlosdet.limitp) v(xlosdet.limitn) v(xlosdet.limit_e) v(xlosdet.reference_diode)
.save v(xlosdet.follower_top) v(xlosdet.rect_gain) v(xlosdet.rect_limit)
.save v(xlosdet.dummy_gain) v(xlosdet.dummy_limit)

.control
tran $&startup_step $&startup_stop 0 $&startup_step uic

* every HBT of rx, collector minus emitter
* rxfe
let vce_tia_s = v(xcore.outs) - v(xcore.xtp.xs.ea)
let vce_tia_s2 = v(xcore.outs) - v(xcore.xtp.xs.eb)
let vce_tia_r = v(xcore.outr) - v(xcore.xtp.xr.ea)
let vce_tia_r2 = v(xcore.outr) - v(xcore.xtp.xr.eb)
let vce_pa_p = v(outp) - v(xcore.xpa.ep)
let vce_pa_n = v(outn) - v(xcore.xpa.en)
let vce_pa_d = v(vcc) - v(xcore.xpa.top)
let vce_ptat_1 = v(xbias.base)
let vce_ptat_8 = v(xbias.collector) - v(xbias.emitter)
* rxbias
let vce_rb_1 = v(xrxbias.base)
let vce_rb_2 = v(xrxbias.collector) - v(xrxbias.emitter)
let vce_rb_3 = v(xrxbias.vbe_collector)
* la: followers, their thermal-lag pair, stages 1 to 3, the output stage and the mute pair
let vce_la_fp = v(xla.fc) - v(xla.g1p)
let vce_la_fn = v(xla.fc) - v(xla.g1n)
let vce_la_lp = v(xla.g1p) - v(xla.elp)
let vce_la_ln = v(xla.g1n) - v(xla.eln)
let vce_la_1p = v(tapn) - v(tail)
let vce_la_1n = v(tapp) - v(tail)
let vce_la_2p = v(xla.s2n) - v(xla.e2)
let vce_la_2n = v(xla.s2p) - v(xla.e2)
let vce_la_3p = v(senn) - v(xla.e3p)
let vce_la_3n = v(senp) - v(xla.e3n)
let vce_la_4p = v(dout_n) - v(xla.e4)
let vce_la_4n = v(dout_p) - v(xla.e4)
* losdet: gain and limiting pairs, reference diode, rectifiers and their dummies
let vce_ld_gp = v(xlosdet.gainn) - v(xlosdet.gain_ep)
let vce_ld_gn = v(xlosdet.gainp) - v(xlosdet.gain_en)
let vce_ld_lp = v(xlosdet.limitn) - v(xlosdet.limit_e)
let vce_ld_ln = v(xlosdet.limitp) - v(xlosdet.limit_e)
let vce_ld_ref = v(xlosdet.reference_diode)
let vce_ld_rg = v(xlosdet.follower_top) - v(xlosdet.rect_gain)
let vce_ld_rl = v(vcc) - v(xlosdet.rect_limit)
let vce_ld_dg = v(xlosdet.follower_top) - v(xlosdet.dummy_gain)
let vce_ld_dl = v(vcc) - v(xlosdet.dummy_limit)

* peak of each, and the longest time any of them spends over 1.5 V
let vce_max_v = 0
let over_us = 0
foreach name vce_tia_s vce_tia_s2 vce_tia_r vce_tia_r2 vce_pa_p vce_pa_n vce_pa_d vce_ptat_1 vce_ptat_8 vce_rb_1 vce_rb_2 vce_rb_3 vce_la_fp vce_la_fn vce_la_lp vce_la_ln vce_la_1p vce_la_1n vce_la_2p vce_la_2n vce_la_3p vce_la_3n vce_la_4p vce_la_4n vce_ld_gp vce_ld_gn vce_ld_lp vce_ld_ln vce_ld_ref vce_ld_rg vce_ld_rl vce_ld_dg vce_ld_dl
  let top = vecmax($name)
  echo "$name peak $&top"
  if top > vce_max_v
    let vce_max_v = top
  end
  let above = $name gt 1.5
  let width = integ(above)
  let span = width[length(width) - 1] * 1e6
  if span > over_us
    let over_us = span
  end
end
echo "vce_max_v = $&vce_max_v"
echo "over_us = $&over_us"
.endc
