rx chain: 10 Gb/s PRBS7 at 20 uApp about 10 uA through rxfe and the limiting amplifier
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/rx.sp
.include cells/rxbias.sp
.include cells/la.sp
.include cells/laol.sp
.include cells/losdet.sp
.include benches/rx_state.inc

* Each operating point of the whole receiver leans on gmin stepping, which is lost at some
* corners (doc/failures.rst, "Operating points of the whole receiver"). A stronger shunt
* from every node keeps it at all of them.
.options rshunt=1e9

* supplies
vcc vcc 0 {vdd}
vccrx vcc_rx 0 {vdd}
vdd vdd 0 {vdd_logic}

* photodiode: PRBS7 current, 150 fF, 25 ohm
.include benches/prbs7_20u.inc
cpd pd 0 150f
rpd pd in 25

* logic inputs: no squelch, threshold code 01
vsq sq 0 0
vth1 th1 0 0
vth0 th0 0 {vdd_logic}

* loads
cdoutp dout_p 0 50f
cdoutn dout_n 0 50f

.include benches/chain_probe.inc
.end
