rxfe noise: input-referred noise current to 7 GHz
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
* A dec sweep ends on its last grid point at or below the stop frequency, and the total
* integrates only to there. The grid starts at 7 kHz so that a point falls on 7 GHz.
noise v(outp, outn) ipd dec 20 7e3 7.001e9 1
print noise2.all > noise.txt
* spectrum for the datasheet's plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
ac lin 1 100e6 100e6
let zt_ohm = mag(v(outp) - v(outn))
let onoise_uv = noise2.onoise_total * 1e6
let irn_ua = onoise_uv / zt_ohm
echo "irn_ua = $&irn_ua"
echo "onoise_uv = $&onoise_uv"
echo "zt_ohm = $&zt_ohm"
echo "zt_ohm = $&zt_ohm" >> noise.txt
.endc
.end
