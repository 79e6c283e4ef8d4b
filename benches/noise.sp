rxfe noise: input-referred noise current to 7 GHz
.include cells/rxfe.sp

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
noise v(outp, outn) ipd dec 20 10e3 7e9 1
print noise2.all > noise.txt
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
