* shunt-feedback common-emitter TIA, one half of tia_pair
.subckt tia in out vsteer vtail vbs vcc gnd

* gain stage
* Nx=4 keeps Q1 near its fT peak at 3 mA with its density above the post-amplifier's
xq1 out in e gnd npn13G2 Nx=4
* about 1.6 ohm, only to even out Q1 and the replica; wide for its current density
xre e gnd gnd rsil w=10u l=1u
* about 310 ohm, carries Q1 plus both sinks from (VCC - Vout)
xrc vcc out gnd rppd w=4u l=4.5u

* feedback
* about 390 ohm in rsil, like the PTAT resistor, so Isink*RF is PTAT
xrf out in gnd rsil w=1u l=55u

* fixed sink, x10 copy of the vbs reference
* 1 kohm of degeneration keeps its noise near 4kT/R
xms in vbs s gnd sg13_lv_nmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=1.4u ps=22u
xrs s gnd gnd rppd w=10u l=38u

* steered half, gate from the offset loop
xmt in vsteer vtail gnd sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=0.7u ps=11u

.ends tia
