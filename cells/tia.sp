* shunt-feedback common-emitter TIA, one half of tia_pair
.subckt tia in out vsteer vtail vbs vcc gnd
* Every device is split in two halves (a, b) so that the layout can place the signal and
* replica TIAs in common-centroid order, S R R S. The halves are separate instances because
* LVS compares the drawn devices one to one. Each half of Q1 has its own emitter resistor and
* each half of the sink its own degeneration, so that no wire joins the outer columns there.

* gain stage
* 2 x Nx=2 keeps Q1 near its fT peak at 3 mA with its density above the post-amplifier's
xq1a out in ea gnd npn13G2 Nx=2
xq1b out in eb gnd npn13G2 Nx=2
* about 1.6 ohm, only to even out Q1 and the replica; wide for its current density
xrea ea gnd gnd rsil w=5u l=1u
xreb eb gnd gnd rsil w=5u l=1u
* about 310 ohm, carries Q1 plus both sinks from (VCC - Vout)
xrca vcc out gnd rppd w=2u l=4.5u
xrcb vcc out gnd rppd w=2u l=4.5u

* feedback
* about 390 ohm in rsil, like the PTAT resistor, so Isink*RF is PTAT
xrfa out mid gnd rsil w=1u l=27.5u
xrfb mid in gnd rsil w=1u l=27.5u

* fixed sink, x8 copy of the vbs reference
* 1.25 kohm of degeneration keeps its noise near 4kT/R
xmsa in vbs sa gnd sg13_lv_nmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=0.7u ps=17.4u
xmsb in vbs sb gnd sg13_lv_nmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=0.7u ps=17.4u
xrsa sa gnd gnd rppd w=4u l=38u
xrsb sb gnd gnd rppd w=4u l=38u

* steered half, gate from the offset loop
* Its gm adds noise at the input, so it is no wider than 500 uA of steering needs at the slow
* corners: there the signal side takes the whole tail with 0.78 V of gate drive, and the tail
* keeps its drain above its saturation voltage.
xmta in vsteer vtail gnd sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=0.7u ps=7.4u
xmtb in vsteer vtail gnd sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=0.7u ps=7.4u

.ends tia
