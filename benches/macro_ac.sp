rxfe macro_ac: transimpedance and bandwidth of the drawn macro, every block and top wire extracted
xrx in outp outn vcc 0 rxfe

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
meas ac f_low_hz when zrel=-3 rise=last to=100e6
let bw_ghz = bw_hz / 1e9
let f_low_mhz = f_low_hz / 1e6
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "f_low_mhz = $&f_low_mhz"
.endc
.end
