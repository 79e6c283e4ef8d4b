* emitter-degenerated differential post-amplifier with split tails
.subckt postamp inp inn outp outn vbt vcc gnd

* common-mode drop
* A diode plus about 48 ohm of rsil. The 0.27 V on the rsil keeps the off collector's Vce
* under 1.5 V at 2.625 V in overload, and the diode's fall with temperature follows the emitters'.
xqd vcc vcc top gnd npn13G2 Nx=8
xrd top loadtop gnd rsil w=4u l=26u

* loads, about 115 ohm
xrlp loadtop outp gnd rppd w=4u l=1.5u
xrln loadtop outn gnd rppd w=4u l=1.5u

* input pair, inp drives outp's transistor
xq1 outp inp ep gnd npn13G2 Nx=4
xq2 outn inn en gnd npn13G2 Nx=4

* degeneration between the emitters
* about 23 ohm sets the gain near 3.5; the MIM's zero, rsil like RF, offsets the TIA's input pole
xrdeg ep en gnd rsil w=4u l=12u
xcdeg ep en cap_cmim w=16u l=16u

* split tails, 3 mA each from vbt
xmtp ep vbt gnd gnd sg13_lv_nmos w=300u l=0.5u ng=60 ad=51p as=52.7p pd=20.4u ps=31.1u
xmtn en vbt gnd gnd sg13_lv_nmos w=300u l=0.5u ng=60 ad=51p as=52.7p pd=20.4u ps=31.1u

.ends postamp
