rxfe power: mean supply current in the dark
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

* supply
vcc vcc 0 {vdd}

* photodiode, dark
ipd 0 pd dc 0
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
tran 5p 5n 0 20p
meas tran i_vcc avg i(vcc) from=1n to=5n
meas tran v_vcc avg v(vcc) from=1n to=5n
let i_ma = -i_vcc * 1e3
let p_mw = i_ma * v_vcc
echo "i_ma = $&i_ma"
echo "p_mw = $&p_mw"
.endc
.end
