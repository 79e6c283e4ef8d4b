* emitter-degenerated differential post-amplifier with split tails
.subckt postamp inp inn outp outn vbt vcc gnd
* The pair, its loads and its tails are split in halves (a, b) for the common-centroid layout.

* common-mode drop
* A diode plus about 48 ohm of rsil. The 0.27 V on the rsil keeps the off collector's Vce
* under 1.5 V at 2.625 V in overload, and the diode's fall with temperature follows the emitters'.
xqd vcc vcc top gnd npn13G2 Nx=8
xrd top loadtop gnd rsil w=4u l=26u

* loads, about 115 ohm
xrlpa loadtop outp gnd rppd w=2u l=1.5u
xrlpb loadtop outp gnd rppd w=2u l=1.5u
xrlna loadtop outn gnd rppd w=2u l=1.5u
xrlnb loadtop outn gnd rppd w=2u l=1.5u

* input pair, inp drives outp's transistor
xq1a outp inp ep gnd npn13G2 Nx=2
xq1b outp inp ep gnd npn13G2 Nx=2
xq2a outn inn en gnd npn13G2 Nx=2
xq2b outn inn en gnd npn13G2 Nx=2

* degeneration between the emitters
* about 23 ohm sets the gain near 3.5; the MIM's zero, rsil like RF, offsets the TIA's input pole
xrdeg ep en gnd rsil w=4u l=12u
xcdeg ep en cap_cmim w=16u l=16u

* split tails, 3 mA each from vbt
xmtpa ep vbt gnd gnd sg13_lv_nmos w=150u l=0.5u ng=30 ad=25.5p as=27.2p pd=10.2u ps=15.6u
xmtpb ep vbt gnd gnd sg13_lv_nmos w=150u l=0.5u ng=30 ad=25.5p as=27.2p pd=10.2u ps=15.6u
xmtna en vbt gnd gnd sg13_lv_nmos w=150u l=0.5u ng=30 ad=25.5p as=27.2p pd=10.2u ps=15.6u
xmtnb en vbt gnd gnd sg13_lv_nmos w=150u l=0.5u ng=30 ad=25.5p as=27.2p pd=10.2u ps=15.6u

.ends postamp
