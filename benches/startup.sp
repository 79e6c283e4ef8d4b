ptat startup: PTAT current after a slow supply ramp from rest, against the intended operating point
xbias vbt vbs vcc 0 ptat

* supply, 0 to vdd in 10 us
* The dc value serves the operating point, the ramp the uic transient.
vcc vcc 0 dc {vdd} pwl(0 0 10u {vdd} 30u {vdd})

* gate loads of the blocks downstream
xloadt 0 vbt 0 0 sg13_lv_nmos w=700u l=0.5u ng=70 as=136p ad=133p ps=747.2u pd=726.6u
xloads 0 vbs 0 0 sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* line current probes
* Each copies a reference diode of the cell, with its drain driven to the line voltage
* by a unity VCVS, so the ammeter reads the line current without touching the cell.
* The core current is the vbt copy over 4, the cell's mirror ratio.
ecopyt copyt_drive 0 vbt 0 1
vcopyt copyt_drive copyt_drain 0
xcopyt copyt_drain vbt 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
ecopys copys_drive 0 vbs 0 1
vcopys copys_drive copys_drain 0
xcopys copys_drain vbs copys_source 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcopys_r copys_source 0 0 rppd w=1u l=38u b=0

* PTAT resistor replica
* The same eight segments as xr in the cell, at the core current, so the theory takes the
* resistance of this corner and temperature.
irep 0 rep 25u
xrep_1 rep rep1 0 rsil w=1u l=39.09u b=0
xrep_2 rep1 rep2 0 rsil w=1u l=39.09u b=0
xrep_3 rep2 rep3 0 rsil w=1u l=39.09u b=0
xrep_4 rep3 rep4 0 rsil w=1u l=39.09u b=0
xrep_5 rep4 rep5 0 rsil w=1u l=39.09u b=0
xrep_6 rep5 rep6 0 rsil w=1u l=39.09u b=0
xrep_7 rep6 rep7 0 rsil w=1u l=39.09u b=0
xrep_8 rep7 0 0 rsil w=1u l=39.09u b=0

* start-up copies
* A drawn cell's devices are renumbered by extraction, so the start-up branch is read from
* copies of xms1 and xms2 as the schematic connects them, driven by unity VCVSs to the
* cell's start, mirror and cascode voltages. Their ammeters give the branch's current.
einj inj_drive 0 xbias.mirror 0 1
vinj inj_drive inj_drain 0
einj_gate inj_gate 0 xbias.start 0 1
xinj inj_drain inj_gate 0 0 sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
epull pull_drive 0 xbias.start 0 1
vpull pull_drive pull_drain 0
epull_gate pull_gate 0 xbias.cascode 0 1
xpull pull_drain pull_gate vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* run temperature in kelvin
btemp kelvin 0 v=temper+273.15

* intended state
.nodeset v(xbias.mirror)={vdd-1.1} v(xbias.cascode)=1.8 v(xbias.base)=0.78
.nodeset v(xbias.collector)=0.75 v(xbias.emitter)=0.055 v(vbt)=0.45
.nodeset v(xbias.vbs_diode)=1 v(vbs)=1

* rest for the ramp
* ngspice also starts a uic transient from the nodeset values, which hands the ramp a
* running core. These zero ICs hold the transient at rest and leave the op alone.
.ic v(xbias.mirror)=0 v(xbias.cascode)=0 v(xbias.base)=0
.ic v(xbias.collector)=0 v(xbias.emitter)=0 v(vbt)=0
.ic v(xbias.vbs_diode)=0 v(vbs)=0

.save v(vcc) v(vbt) v(vbs) i(vcc) i(vcopyt) i(vcopys) v(rep) v(kelvin)
.save v(xbias.base) v(xbias.collector) v(xbias.emitter) v(xbias.vbs_diode)
.save v(xbias.start) i(vinj) i(vpull)

.control
* operating point
op
let core_op = i(vcopyt) / 4
let r_ptat = v(rep) / 25e-6
let vt = 1.380649e-23 * v(kelvin) / 1.602176634e-19
let ptat_vs_theory = core_op * r_ptat / (vt * ln(8))
let vbt_v = v(vbt)
let vbs_v = v(vbs)
let i_vcc_ma = -i(vcc) * 1e3
let i_vbt_ua = i(vcopyt) * 1e6
let i_vbs_ua = i(vcopys) * 1e6
set core_op = "$&core_op"

* HBT collector-emitter and sg13_lv terminal voltages
* The xq1 units have their collector on the base, and both lv diodes sit on ground, so
* their drains carry the largest difference.
let vce_q1 = v(xbias.base)
let vce_q2 = v(xbias.collector) - v(xbias.emitter)
let vce_op = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
let lv_op = (v(vbt) + v(xbias.vbs_diode) + abs(v(vbt) - v(xbias.vbs_diode))) / 2

* slow ramp from rest
tran 20n 30u uic
let last = length(time) - 1
let core_tran = i(vcopyt)
let startup_tran = abs(i(vinj)) + abs(i(vpull))
let start_tran = v(xbias.start)
let ref_ratio = core_tran[last] / 4 / $core_op
let i_startup_ua = startup_tran[last] * 1e6
let start_v = start_tran[last]

* worst of operating point and ramp
let vce_q1 = vecmax(v(xbias.base))
let vce_q2 = vecmax(v(xbias.collector) - v(xbias.emitter))
let vce_tran = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
let vce_max_v = (vce_tran + op1.vce_op + abs(vce_tran - op1.vce_op)) / 2
let lv_vbt = vecmax(v(vbt))
let lv_vbs = vecmax(v(xbias.vbs_diode))
let lv_tran = (lv_vbt + lv_vbs + abs(lv_vbt - lv_vbs)) / 2
let lv_max_v = (lv_tran + op1.lv_op + abs(lv_tran - op1.lv_op)) / 2

echo "ref_ratio = $&ref_ratio"
echo "i_startup_ua = $&i_startup_ua"
echo "start_v = $&start_v"
echo "ptat_vs_theory = $&op1.ptat_vs_theory"
echo "vbt_v = $&op1.vbt_v"
echo "vbs_v = $&op1.vbs_v"
echo "i_vcc_ma = $&op1.i_vcc_ma"
echo "i_vbt_ua = $&op1.i_vbt_ua"
echo "i_vbs_ua = $&op1.i_vbs_ua"
echo "vce_max_v = $&vce_max_v"
echo "lv_max_v = $&lv_max_v"
.endc
.end
