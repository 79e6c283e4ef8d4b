rxfe core_ac: bandwidth of the drawn core, loaded by the offset loop and the bias cell
.include cells/ocl.sp
.include cells/ptat.sp
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

* supply
vcc vcc 0 {vdd}

* photodiode: 10 uA mean, 150 fF, 25 ohm
ipd 0 pd dc 10u ac 1
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
ac dec 40 10 100e9
let zdiff = db(v(outp) - v(outn))
meas ac zt_dbohm find zdiff at=100e6
let zrel = zdiff - zt_dbohm
meas ac bw_hz when zrel=-3 fall=1 from=100e6
let bw_ghz = bw_hz / 1e9
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
.endc
.end
