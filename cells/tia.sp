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
* Two fingers keep the gate drive for the whole tail under 0.7 V at the slow corners, so
* the loop still steers 500 uA with the tail out of triode.
xmta in vsteer vtail gnd sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=0.7u ps=11.4u
xmtb in vsteer vtail gnd sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=0.7u ps=11.4u

.ends tia
