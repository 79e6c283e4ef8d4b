rxfe la_tran: limiting amplifier under 1 mApp PRBS7, HBT Vce, tails, power and squelch
.include cells/rxfe.sp
.include cells/rxfe_wires.sp
.include cells/rxbias.sp
.include cells/la.sp
.include cells/laol.sp
.include benches/rx_state.inc

* At ff_hot the run stopped with "timestep too small" in one of rxfe's HBTs early in the run,
* and operating points of the whole receiver lean on gmin stepping (doc/failures.rst,
* "Operating points of the whole receiver"). The overload bench's steps and a stronger shunt
* from every node keep both at every corner.
.options rshunt=5e9

* supplies: the amplifier, its loop and their bias have their own source, read apart
vcc vcc 0 {vdd}
vccla vcc_rx 0 {vdd}

* photodiode: PRBS7 at 1 mApp, 150 fF, 25 ohm
.include benches/prbs7_1m.inc
cpd pd 0 150f
rpd pd in 25

* amplifier and loop
xrxbias vbp vbf vpd vcc_rx gnd rxbias
xla outp outn doutp doutn tapp tapn senp senn tail biasp biasn sq vbp vbf vpd vcc_rx gnd la
xlaol senp senn tail biasp biasn vbf vcc_rx gnd laol

* squelch from 10 ns on, at the logic level
vsq sq 0 pwl(0 0 10n 0 10.1n {vdd_logic})

* loads
cdoutp doutp 0 50f
cdoutn doutn 0 50f

.save v(doutp) v(doutn) v(tapp) v(tapn) v(xla.fc) v(xla.g1p) v(xla.g1n) v(xla.elp) v(xla.eln) v(tail)
+ v(xla.s2p) v(xla.s2n) v(xla.e2) v(senp) v(senn) v(xla.e3p) v(xla.e3n)
+ v(xla.e4) v(xla.t4) v(xla.mfixed) i(vccla) v(vcc_rx)
.control
tran 1p 14n 0 2p

* power of the amplifier, its loop and their bias, before the squelch
meas tran i_la avg i(vccla) from=2n to=10n
meas tran v_la avg v(vcc_rx) from=2n to=10n
let la_i_ma = -i_la * 1e3
let la_p_mw = la_i_ma * v_la
echo "la_i_ma = $&la_i_ma"
echo "la_p_mw = $&la_p_mw"

* every HBT, collector minus emitter; the mute pair shares outp and e4 with xq4n
let vce_fp = v(xla.fc) - v(xla.g1p)
let vce_fn = v(xla.fc) - v(xla.g1n)
let vce_lp = v(xla.g1p) - v(xla.elp)
let vce_ln = v(xla.g1n) - v(xla.eln)
let vce_1p = v(tapn) - v(tail)
let vce_1n = v(tapp) - v(tail)
let vce_2p = v(xla.s2n) - v(xla.e2)
let vce_2n = v(xla.s2p) - v(xla.e2)
let vce_3p = v(senn) - v(xla.e3p)
let vce_3n = v(senp) - v(xla.e3n)
let vce_4p = v(doutn) - v(xla.e4)
let vce_4n = v(doutp) - v(xla.e4)
let la_vce_max_v = 0
foreach name vce_fp vce_fn vce_lp vce_ln vce_1p vce_1n vce_2p vce_2n vce_3p vce_3n vce_4p vce_4n
  let top = vecmax($name)
  if top > la_vce_max_v
    let la_vce_max_v = top
  end
end
echo "la_vce_max_v = $&la_vce_max_v"

* tails under overload: the current sources' drains and the output cascode
let tail_1 = vecmin(v(tail))
let tail_2 = vecmin(v(xla.e2))
let tail_3p = vecmin(v(xla.e3p))
let tail_3n = vecmin(v(xla.e3n))
let tail_4 = vecmin(v(xla.t4))
let tail_4c = vecmin(v(xla.e4) - v(xla.t4))
let tail_mute = vecmin(v(xla.mfixed))
let tail_overload_min_v = tail_1
foreach name tail_2 tail_3p tail_3n tail_4 tail_4c tail_mute
  if $name < tail_overload_min_v
    let tail_overload_min_v = $name
  end
end
echo "tail_overload_min_v = $&tail_overload_min_v"

* swing before the squelch, and the squelched output's highest value
let dout = v(doutp) - v(doutn)
meas tran dout_max max dout from=2n to=10n
meas tran dout_min min dout from=2n to=10n
meas tran squelch_max max dout from=12n to=14n
let dout_pp_mv = (dout_max - dout_min) * 1e3
let squelch_mv = squelch_max * 1e3
echo "dout_pp_mv = $&dout_pp_mv"
echo "squelch_mv = $&squelch_mv"
.endc
.end
