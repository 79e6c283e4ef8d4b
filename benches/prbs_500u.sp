rxfe prbs_500u: 10 Gb/s PRBS7 at 20 uApp about 500 uA of mean photocurrent
.include cells/rxfe.sp
.include cells/rxfe_wires.sp

* supply
vcc vcc 0 {vdd}

* photodiode: PRBS7 current of 0 to 20 uA on 490 uA of DC, 150 fF, 25 ohm
.include benches/prbs7_20u.inc
ipdc 0 pd dc 490u
cpd pd 0 150f
rpd pd in 25

* loads
cloadp outp 0 50f
cloadn outn 0 50f

.save v(outp) v(outn)
.control
tran 1p $&prbs_stop 0 2p
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff
.endc
.end
