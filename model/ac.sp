rxfe model ac: differential transimpedance, bandwidth and the offset loop's low corner of the model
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
let in_v = v(in)
let vcm_v = (v(outp) + v(outn)) / 2
let vod_op_mv = (v(outp) - v(outn)) * 1e3
let idd_ma = -i(vcc) * 1e3
echo "in_v = $&in_v"
echo "vcm_v = $&vcm_v"
echo "vod_op_mv = $&vod_op_mv"
echo "idd_ma = $&idd_ma"

ac dec 40 10 100e9
let zdiff = db(v(outp) - v(outn))
meas ac zt_dbohm find zdiff at=100e6
let zrel = zdiff - zt_dbohm
meas ac bw_hz when zrel=-3 fall=1 from=100e6
meas ac f_low_hz when zrel=-3 rise=last to=100e6
meas ac z_dc find zdiff at=10
let bw_ghz = bw_hz / 1e9
let f_low_mhz = f_low_hz / 1e6
let ocl_gain_db = zt_dbohm - z_dc

let zdiff_re = real(v(outp) - v(outn))
let zdiff_im = imag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata response.txt zdiff_re zdiff_im

echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "f_low_mhz = $&f_low_mhz"
echo "ocl_gain_db = $&ocl_gain_db"
.endc
.end
