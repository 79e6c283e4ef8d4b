rxfe stab: offset-loop gain and phase margin, opened at the steering wires
* The loop is opened between the ocl's outputs and the steered gates by Tian's probe: a 0 V
* source in each wire and a current injected at its ocl end, one AC run each (Tian,
* Visvanathan, Hantgan and Kundert, "Striving for small-signal stability", IEEE Circuits and
* Devices Magazine, 2001). The loop is differential, so both wires are probed in antiphase.
* A probe in vsteerp alone leaves the loop closed through vsteern and reads 0 dB at low
* frequency. The DC path stays closed, so the loop settles.

* the rxfe wiring, with the steering wires split at the probes
xcore in outp outn vsteerp vsteern vbt vbs vcc gnd core
xol outp outn vsteerxp vsteerxn vbt vcc gnd ocl
xbias vbt vbs vcc gnd ptat

* The top wires' steering loads land on the core's side of the probes.
.include cells/rxfe_wires.sp

* probes
vprobep vsteerxp vsteerp dc 0 ac 0
vproben vsteerxn vsteern dc 0 ac 0
iprobep 0 vsteerxp dc 0 ac 0
iproben 0 vsteerxn dc 0 ac 0

* supply
vcc vcc 0 {vdd}

* photodiode at 10 uA
ipd 0 pd dc 10u
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
let vsteer_mv = (v(vsteerp) - v(vsteern)) * 1e3
echo "vsteer_mv = $&vsteer_mv"

* voltage injection, then current injection, differential
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 20 10 1e9
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 10 1e9

* T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), v at the ocl end, i through the probe
let v1 = (ac1.v(vsteerxp) - ac1.v(vsteerxn)) / 2
let i1 = (ac1.i(vprobep) - ac1.i(vproben)) / 2
let v2 = (ac2.v(vsteerxp) - ac2.v(vsteerxn)) / 2
let i2 = (ac2.i(vprobep) - ac2.i(vproben)) / 2
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi

meas ac ocl_dc_db find loop_db at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let ocl_ugf_khz = ugf_hz / 1e3
let ocl_pm_deg = 180 + phase_deg
echo "ocl_dc_db = $&ocl_dc_db"
echo "ocl_ugf_khz = $&ocl_ugf_khz"
echo "ocl_pm_deg = $&ocl_pm_deg"
.endc
.end
