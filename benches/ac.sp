rxfe ac: differential transimpedance, bandwidth, TIA peaking and the offset loop's low corner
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
let zs = db(v(xcore.outs))

meas ac zt_dbohm find zdiff at=100e6
meas ac zs_mid find zs at=100e6
let zrel = zdiff - zt_dbohm

* bandwidth is searched upward from 100 MHz, the low corner downward
meas ac bw_hz when zrel=-3 fall=1 from=100e6
meas ac f_low_hz when zrel=-3 rise=last to=100e6
meas ac zs_max max zs from=100e6 to=100e9
meas ac zlf_max max zdiff from=10 to=100e6
meas ac z_dc find zdiff at=10

let bw_ghz = bw_hz / 1e9
let f_low_mhz = f_low_hz / 1e6
let tia_peak_db = zs_max - zs_mid
let lf_peak_db = zlf_max - zt_dbohm
* a response with no peak reads as 0 dB, not as the sweep's last-point rounding
if lf_peak_db < 0
  let lf_peak_db = 0
end
if tia_peak_db < 0
  let tia_peak_db = 0
end
* loop gain at 10 Hz, as 1 + T from the closed-loop drop
let ocl_gain_db = zt_dbohm - z_dc
* response for the datasheet's plot
let zdiff_re = real(v(outp) - v(outn))
let zdiff_im = imag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata response.txt zdiff_re zdiff_im

echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "tia_peak_db = $&tia_peak_db"
echo "lf_peak_db = $&lf_peak_db"
echo "f_low_mhz = $&f_low_mhz"
echo "ocl_gain_db = $&ocl_gain_db"
.endc
.end
