rxfe offset_500u: differential output offset after cancellation at 500 uA of mean photocurrent
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

* supply
vcc vcc 0 {vdd}

* photodiode at the top of the loop's range
ipd 0 pd dc 500u
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
let vsteerp_v = v(vsteerp)
let vsteern_v = v(vsteern)
echo "vos_mv = $&vos_mv"
echo "vsteerp_v = $&vsteerp_v"
echo "vsteern_v = $&vsteern_v"
.endc
.end
