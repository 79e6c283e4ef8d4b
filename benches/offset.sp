rxfe offset: differential output offset after cancellation
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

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
let vos_mv = (v(outp) - v(outn)) * 1e3
let vsteer_mv = (v(vsteerp) - v(vsteern)) * 1e3
echo "vos_mv = $&vos_mv"
echo "vsteer_mv = $&vsteer_mv"
.endc
.end
