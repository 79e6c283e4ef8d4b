rxfe overload: 10 Gb/s PRBS7 at 1 mApp about 0.5 mA
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

* supply
vcc vcc 0 {vdd}

* photodiode: PRBS7 current, 150 fF, 25 ohm
.include benches/prbs7_1m.inc
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

.save v(outp) v(outn) v(vcc) v(vsteerp) v(vsteern)
.save v(xcore.outs) v(xcore.outr) v(xcore.xtp.xs.ea) v(xcore.xtp.xs.eb) v(xcore.xtp.xr.ea)
.save v(xcore.xtp.xr.eb) v(xcore.xpa.ep) v(xcore.xpa.en) v(xcore.xpa.top) v(xcore.xtp.vtail)
.save v(xbias.base) v(xbias.collector) v(xbias.emitter)
.control
tran 1p $&prbs_stop 0 2p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff

* every HBT, collector minus emitter
let vce_tia_s = v(xcore.outs) - v(xcore.xtp.xs.ea)
let vce_tia_s2 = v(xcore.outs) - v(xcore.xtp.xs.eb)
let vce_tia_r = v(xcore.outr) - v(xcore.xtp.xr.ea)
let vce_tia_r2 = v(xcore.outr) - v(xcore.xtp.xr.eb)
let vce_pa_p = v(outp) - v(xcore.xpa.ep)
let vce_pa_n = v(outn) - v(xcore.xpa.en)
let vce_pa_d = v(vcc) - v(xcore.xpa.top)
let vce_ptat_1 = v(xbias.base)
let vce_ptat_8 = v(xbias.collector) - v(xbias.emitter)
let vce_max_v = 0
foreach name vce_tia_s vce_tia_s2 vce_tia_r vce_tia_r2 vce_pa_p vce_pa_n vce_pa_d vce_ptat_1 vce_ptat_8
  let top = vecmax($name)
  if top > vce_max_v
    let vce_max_v = top
  end
end
echo "vce_max_v = $&vce_max_v"

* tails' least drain voltage
let tail_p = v(xcore.xpa.ep)
let tail_n = v(xcore.xpa.en)
let tail_st = v(xcore.xtp.vtail)
let tail_min_v = 10
foreach name tail_p tail_n tail_st
  let low = vecmin($name)
  if low < tail_min_v
    let tail_min_v = low
  end
end
echo "tail_min_v = $&tail_min_v"
let vsteer_max_v = vecmax(v(vsteerp))
let vsteer_diff_mv = (v(vsteerp)[0] - v(vsteern)[0]) * 1e3
echo "vsteer_max_v = $&vsteer_max_v"
echo "vsteer_diff_mv = $&vsteer_diff_mv"
.endc
.end
