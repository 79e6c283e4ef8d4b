rxfe rxbias: the three bias currents, their laws over temperature, power and start-up from a slow ramp
.include cells/rxbias.sp

xbias vbp vbf vpd vcc 0 rxbias

* supply, 0 to vdd in 10 us
* The dc value serves the operating point and the temperature sweep, the ramp the uic
* transient.
vcc vcc 0 dc {vdd} pwl(0 0 10u {vdd} 30u {vdd})

* gate loads of the amplifier's tails, level drops and common-mode sources
xloadp 0 vbp 0 0 sg13_lv_nmos w=900u l=0.5u ng=90 as=174p ad=171p ps=954.8u pd=934.2u
xloadf 0 vbf 0 0 sg13_lv_nmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u
xloadd vcc vpd vcc vcc sg13_lv_pmos w=400u l=1u ng=50 as=78.4p ad=76p ps=435.6u pd=419u

* line current probes
* Each copies a reference device of the cell into an ammeter held at the drain voltage
* that the amplifier gives its own copies: 0.4 V for the nmos, vcc - 0.8 V for the pmos.
* The pmos copy takes its source from a unity VCVS on vcc, so i(vcc) is the cell's alone.
vcopyp copyp 0 0.4
xcopyp copyp vbp 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vcopyf copyf 0 0.4
xcopyf copyf vbf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
ecopys copy_supply 0 vcc 0 1
vcopyd copy_supply copyd 0.8
xcopyd copyd vpd copy_supply copy_supply sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* PTAT resistor replica, the cell's xr at the core current
irep 0 rep 6.25u
xrep rep 0 0 rppd w=2u l=66.51u b=0

* run temperature in kelvin
btemp kelvin 0 v=temper+273.15

* intended state
.nodeset v(xbias.base)=0.75 v(xbias.collector)=0.75 v(xbias.emitter)=0.05
.nodeset v(xbias.cascode)=1.7 v(xbias.mirror)={vdd-1.1}
.nodeset v(xbias.vbe_base)=0.75 v(xbias.vbe_collector)=0.75 v(xbias.vbe_drive)=1.7
.nodeset v(xbias.vbe_mirror)={vdd-1.1} v(xbias.flat)=0.88 v(xbias.difference)=0.85
.nodeset v(xbias.sink)=0.8
.nodeset v(vbp)=0.44 v(vbf)=0.44 v(vpd)={vdd-0.7}

* rest for the ramp
* ngspice also starts a uic transient from the nodeset values, which hands the ramp a
* running cell. These zero ICs hold the transient at rest and leave the op alone.
.ic v(xbias.base)=0 v(xbias.collector)=0 v(xbias.emitter)=0
.ic v(xbias.cascode)=0 v(xbias.mirror)=0
.ic v(xbias.vbe_base)=0 v(xbias.vbe_collector)=0 v(xbias.vbe_drive)=0
.ic v(xbias.vbe_mirror)=0 v(xbias.flat)=0 v(xbias.difference)=0
.ic v(xbias.sink)=0
.ic v(vbp)=0 v(vbf)=0 v(vpd)=0

.save v(vcc) v(vbp) v(vbf) v(vpd) i(vcc) i(vcopyp) i(vcopyf) i(vcopyd) v(rep) v(kelvin)
.save v(xbias.base) v(xbias.collector) v(xbias.emitter) v(xbias.vbe_collector)

.control
* operating point
op
let i_p = -i(vcopyp)
let i_f = -i(vcopyf)
let i_d = -i(vcopyd)
let r_ptat = v(rep) / 6.25e-6
let vt = 1.380649e-23 * v(kelvin) / 1.602176634e-19
let celsius = v(kelvin) - 273.15
let ptat_vs_theory = i_p * r_ptat / (16 * vt * ln(8))
let d_over_p = i_d / i_p
let power_mw = -i(vcc) * v(vcc) * 1e3
let i_p_ua = i_p * 1e6
let i_f_ua = i_f * 1e6
let i_d_ua = i_d * 1e6
let vbp_v = v(vbp)
let vbf_v = v(vbf)
let vpd_v = v(vpd)
set i_p_op = "$&i_p"
set i_f_op = "$&i_f"
set i_d_op = "$&i_d"

* HBT collector-emitter and sg13_lv terminal voltages
* xq1 has its collector on its base. The lv devices are the two nmos diodes on ground
* and the vpd diode on vcc.
let vce_q2 = v(xbias.collector) - v(xbias.emitter)
let vce_op = v(xbias.base)
if vce_q2 > vce_op
  let vce_op = vce_q2
end
if v(xbias.vbe_collector) > vce_op
  let vce_op = v(xbias.vbe_collector)
end
let lv_op = v(vbp)
if v(vbf) > lv_op
  let lv_op = v(vbf)
end
if v(vcc) - v(vpd) > lv_op
  let lv_op = v(vcc) - v(vpd)
end

* temperature sweep at this corner's process and supply, 1 K steps
* Index 67 is 27 C. The slopes are end to end, over I at 27 C. The sweep runs ahead of
* the ramp, which would otherwise hand its first point a start from rest, and Newton can
* settle there on an unstable state with the start-up half on. Its figures are only
* printed where it agrees with the operating point at this corner's temperature.
dc temp -40 85 1
let i_p_sweep = -i(vcopyp)
let i_f_sweep = -i(vcopyf)
let i_d_sweep = -i(vcopyd)
let i_f_27 = i_f_sweep[67]
let flat_pct = 100 * vecmax(abs(i_f_sweep / i_f_27 - 1))
let d_over_p_min = vecmin(i_d_sweep / i_p_sweep)
let i_p_ppm_per_k = 1e6 * (i_p_sweep[125] - i_p_sweep[0]) / 125 / i_p_sweep[67]
let i_f_ppm_per_k = 1e6 * (i_f_sweep[125] - i_f_sweep[0]) / 125 / i_f_27
let here = floor(op1.celsius + 40.5)
let sweep_vs_op = i_p_sweep[$&here] / op1.i_p

* slow ramp from rest
tran 20n 30u uic
let last = length(time) - 1
let i_p_tran = -i(vcopyp)
let i_f_tran = -i(vcopyf)
let i_d_tran = -i(vcopyd)
let start_ratio = i_p_tran[last] / $i_p_op
let start_flat_ratio = i_f_tran[last] / $i_f_op
let start_difference_ratio = i_d_tran[last] / $i_d_op

* worst of operating point and ramp
let vce_tran = vecmax(v(xbias.base))
let vce_q2 = vecmax(v(xbias.collector) - v(xbias.emitter))
let vce_q3 = vecmax(v(xbias.vbe_collector))
if vce_q2 > vce_tran
  let vce_tran = vce_q2
end
if vce_q3 > vce_tran
  let vce_tran = vce_q3
end
let vce_max_v = op1.vce_op
if vce_tran > vce_max_v
  let vce_max_v = vce_tran
end
let lv_tran = vecmax(v(vbp))
let lv_vbf = vecmax(v(vbf))
let lv_vpd = vecmax(v(vcc) - v(vpd))
if lv_vbf > lv_tran
  let lv_tran = lv_vbf
end
if lv_vpd > lv_tran
  let lv_tran = lv_vpd
end
let lv_max_v = op1.lv_op
if lv_tran > lv_max_v
  let lv_max_v = lv_tran
end

echo "i_p_ua = $&op1.i_p_ua"
echo "i_f_ua = $&op1.i_f_ua"
echo "i_d_ua = $&op1.i_d_ua"
echo "ptat_vs_theory = $&op1.ptat_vs_theory"
echo "d_over_p = $&op1.d_over_p"
echo "power_mw = $&op1.power_mw"
echo "vbp_v = $&op1.vbp_v"
echo "vbf_v = $&op1.vbf_v"
echo "vpd_v = $&op1.vpd_v"
echo "start_ratio = $&tran1.start_ratio"
echo "start_flat_ratio = $&tran1.start_flat_ratio"
echo "start_difference_ratio = $&tran1.start_difference_ratio"
echo "vce_max_v = $&tran1.vce_max_v"
echo "lv_max_v = $&tran1.lv_max_v"
if abs(dc1.sweep_vs_op - 1) < 0.005
  echo "flat_pct = $&dc1.flat_pct"
  echo "d_over_p_min = $&dc1.d_over_p_min"
  echo "i_p_ppm_per_k = $&dc1.i_p_ppm_per_k"
  echo "i_f_ppm_per_k = $&dc1.i_f_ppm_per_k"
else
  echo "temperature sweep off the operating point: $&dc1.sweep_vs_op"
end
.endc
.end
