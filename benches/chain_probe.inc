* the PRBS7 run through rx, shared by chain and chain_overload
.save v(dout_p) v(dout_n) i(vccrx) i(vdd) v(vcc_rx) v(vdd)
.save v(outp) v(outn) v(tapp) v(tapn) v(vcc)
.save v(xcore.outs) v(xcore.outr) v(xcore.xtp.xs.ea) v(xcore.xtp.xs.eb) v(xcore.xtp.xr.ea)
.save v(xcore.xtp.xr.eb) v(xcore.xpa.ep) v(xcore.xpa.en) v(xcore.xpa.top)
.save v(xbias.base) v(xbias.collector) v(xbias.emitter)
.save v(xla.fc) v(xla.g1p) v(xla.g1n) v(xla.elp) v(xla.eln) v(tail) v(xla.s2p) v(xla.s2n) v(xla.e2)
.save v(senp) v(senn) v(xla.e3p) v(xla.e3n) v(xla.e4)

.control
* length and judged period from the deck's stimulus
tran 1p $&prbs_stop 0 2p
let vdiff = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff

* swing over the judged period
meas tran dout_max max vdiff from=$&prbs_judged to=$&prbs_stop
meas tran dout_min min vdiff from=$&prbs_judged to=$&prbs_stop
let swing_mv = (dout_max - dout_min) * 1e3
echo "swing_mv = $&swing_mv"

* power of the new blocks on both supplies, over the judged period
meas tran i_rx avg i(vccrx) from=$&prbs_judged to=$&prbs_stop
meas tran i_logic avg i(vdd) from=$&prbs_judged to=$&prbs_stop
let rx_power_mw = -(i_rx * v(vcc_rx)[0] + i_logic * v(vdd)[0]) * 1e3
echo "rx_power_mw = $&rx_power_mw"

* every HBT, collector minus emitter: rxfe's and the amplifier's
let vce_tia_s = v(xcore.outs) - v(xcore.xtp.xs.ea)
let vce_tia_s2 = v(xcore.outs) - v(xcore.xtp.xs.eb)
let vce_tia_r = v(xcore.outr) - v(xcore.xtp.xr.ea)
let vce_tia_r2 = v(xcore.outr) - v(xcore.xtp.xr.eb)
let vce_pa_p = v(outp) - v(xcore.xpa.ep)
let vce_pa_n = v(outn) - v(xcore.xpa.en)
let vce_pa_d = v(vcc) - v(xcore.xpa.top)
let vce_ptat_1 = v(xbias.base)
let vce_ptat_8 = v(xbias.collector) - v(xbias.emitter)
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
let vce_max_v = 0
foreach name vce_tia_s vce_tia_s2 vce_tia_r vce_tia_r2 vce_pa_p vce_pa_n vce_pa_d vce_ptat_1 vce_ptat_8 vce_la_fp vce_la_fn vce_la_lp vce_la_ln vce_la_1p vce_la_1n vce_la_2p vce_la_2n vce_la_3p vce_la_3n vce_la_4p vce_la_4n
  let top = vecmax($name)
  if top > vce_max_v
    let vce_max_v = top
  end
end
echo "vce_max_v = $&vce_max_v"
.endc
