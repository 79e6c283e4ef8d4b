rxfe vce: largest HBT collector-emitter voltage, operating point and one PRBS7 period
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

* supply
vcc vcc 0 {vdd}

* photodiode: PRBS7 at 20 uApp, 150 fF, 25 ohm
.include benches/prbs7_20u.inc
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

.save v(outp) v(outn) v(vcc) v(in) v(vsteerp) v(vsteern)
.save v(xcore.outs) v(xcore.outr) v(xcore.xtp.xs.ea) v(xcore.xtp.xs.eb) v(xcore.xtp.xr.ea)
.save v(xcore.xtp.xr.eb) v(xcore.xpa.ep) v(xcore.xpa.en) v(xcore.xpa.top) v(xcore.xtp.vtail)
.save v(xcore.xtp.inr) v(xbias.base) v(xbias.collector) v(xbias.emitter)
.control
tran 2p 12.9n 0 4p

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
  echo "$name max $&top"
  if top > vce_max_v
    let vce_max_v = top
  end
end
echo "vce_max_v = $&vce_max_v"

* sg13_lv devices: the steered pair and sinks, drain to source and gate to source
let lv_st_s = v(in) - v(xcore.xtp.vtail)
let lv_st_r = v(xcore.xtp.inr) - v(xcore.xtp.vtail)
let lv_gs_s = v(vsteerp) - v(xcore.xtp.vtail)
let lv_gs_r = v(vsteern) - v(xcore.xtp.vtail)
let lv_tail_p = v(xcore.xpa.ep)
let lv_tail_n = v(xcore.xpa.en)
let lv_vmax_v = 0
foreach name lv_st_s lv_st_r lv_gs_s lv_gs_r lv_tail_p lv_tail_n
  let top = vecmax(abs($name))
  if top > lv_vmax_v
    let lv_vmax_v = top
  end
end
echo "lv_vmax_v = $&lv_vmax_v"
.endc
.end
