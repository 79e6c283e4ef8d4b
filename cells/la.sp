* la: limiting amplifier behind rxfe, AC-coupled, three gain stages and a CML output
.subckt la inp inn outp outn tapp tapn biasp biasn sq vbt vcc gnd

* input coupling, top plates towards rxfe
* 1.6 pF and 200 kohm alone would turn over at 0.5 MHz, but stage 1's own input
* resistance, about 58 kohm a side, shunts the resistors and moves the corner to 2.2 MHz.
xcinp inp bp cap_cmim w=32.7u l=32.7u
xcinn inn bn cap_cmim w=32.7u l=32.7u
xrbp biasp bp gnd rhigh w=0.5u l=61.7u b=0 $ 200k; stage 1's base current drops about 0.17 V on it
xrbn biasn bn gnd rhigh w=0.5u l=61.7u b=0

* Each stage's collectors sit 0.15 to 0.3 V above the previous stage's, through a smaller
* common-mode drop, so every pair sees about Vbe + 0.2 V. The drops are rppd carrying
* currents mirrored from vbt, which makes them nearly flat with temperature.

* stage 1, collectors are the tap
* Kept at 1.2 mA because its base current flows through the bias resistors, and at Nx=1
* because its input capacitance is most of the 35 fF that rxfe may see.
xrd1 vcc top1 gnd rppd w=5u l=12.77u $ 0.81 V
xrl1p top1 tapp gnd rppd w=4u l=3.73u $ 260 ohm
xrl1n top1 tapn gnd rppd w=4u l=3.73u
xq1p tapn bp e1 gnd npn13G2 Nx=1
xq1n tapp bn e1 gnd npn13G2 Nx=1
xmt1 e1 vbt gnd gnd sg13_lv_nmos w=115u l=0.5u ng=23 ad=20.4p as=20.4p pd=13.2u ps=13.2u $ 1.2 mA

* stage 2
* Two Nx=1 units a side: one unit's 28.5 ohm of emitter resistance would take a third of
* the gain, and two units take 30 % off the offset that the tap keeps.
xrd2 vcc top2 gnd rppd w=13u l=8.83u $ 0.58 V
xrl2p top2 s2p gnd rppd w=6u l=2.73u $ 130 ohm
xrl2n top2 s2n gnd rppd w=6u l=2.73u
xq2pa s2n tapp e2 gnd npn13G2 Nx=1
xq2pb s2n tapp e2 gnd npn13G2 Nx=1
xq2na s2p tapn e2 gnd npn13G2 Nx=1
xq2nb s2p tapn e2 gnd npn13G2 Nx=1
xmt2 e2 vbt gnd gnd sg13_lv_nmos w=280u l=0.5u ng=56 ad=47.6p as=49.3p pd=19u ps=29.7u $ 3.2 mA

* stage 3
* The MIM across the emitter resistor puts a zero near the output stage's pole, which
* flattens the chain's response.
xrd3 vcc top3 gnd rppd w=9u l=7.45u $ 0.51 V
xrl3p top3 s3p gnd rppd w=6u l=1.69u $ 85 ohm
xrl3n top3 s3n gnd rppd w=6u l=1.69u
xq3p s3n s2p e3p gnd npn13G2 Nx=3
xq3n s3p s2n e3n gnd npn13G2 Nx=3
xrdeg3 e3p e3n gnd rsil w=4u l=22.9u $ 40 ohm
xcdeg3 e3p e3n cap_cmim w=16.3u l=16.3u $ 400 fF
xmt3p e3p vbt gnd gnd sg13_lv_nmos w=100u l=0.5u ng=20 ad=17p as=18.7p pd=6.8u ps=17.5u
xmt3n e3n vbt gnd gnd sg13_lv_nmos w=100u l=0.5u ng=20 ad=17p as=18.7p pd=6.8u ps=17.5u

* output stage
* 3.2 mA into 88 ohm gives about 0.3 V a side when switched. The small common-mode drop keeps
* the off collector's Vce under 1.5 V.
xrd4 vcc top4 gnd rppd w=14u l=3.07u $ 0.21 V
xrl4p top4 outp gnd rppd w=6u l=1.76u
xrl4n top4 outn gnd rppd w=6u l=1.76u
xq4pa outn s3p e4 gnd npn13G2 Nx=1
xq4pb outn s3p e4 gnd npn13G2 Nx=1
xq4na outp s3n e4 gnd npn13G2 Nx=1
xq4nb outp s3n e4 gnd npn13G2 Nx=1

* The output tail's drain passes 1.3 V at ff_hot and when muted, so an hv cascode takes
* it. Its gate sits on top1, a quiet common-mode node 0.81 V under vcc.
xmt4c e4 top1 t4 gnd sg13_hv_nmos w=150u l=0.5u ng=30 ad=25.5p as=27.2p pd=10.2u ps=20.9u
xmt4 t4 vbt gnd gnd sg13_lv_nmos w=300u l=0.5u ng=60 ad=51p as=52.7p pd=20.4u ps=31.1u

* squelch
* With sq high, sqa falls, xmsw lets go of the mute node and it rises to vcc, so the
* mute pair takes the whole output tail and pulls outp down. With sq low, xmsw holds
* the mute node about 1 V under vcc, well below the signal bases.
xra vcc sqa gnd rhigh w=0.5u l=46u b=0 $ with xrb, sqa near 0.48 vcc, under 1.5 V for xmsq
xrb sqa gnd gnd rhigh w=0.5u l=42.5u b=0
xmsq sqa sq gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsw mute sqa msource gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmsi msource vbt gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u $ about 65 uA
xrm vcc mute gnd rppd w=1u l=57.4u $ 15k
xqma outp mute e4 gnd npn13G2 Nx=1
xqmb outp mute e4 gnd npn13G2 Nx=1

* wire loads
* The coupling capacitor's bottom plate is Metal5 over substrate: 1150 um2 at 7.1 aF/um2
* and 136 um of edge at 53 aF/um.
cw_inp inp gnd 3f
cw_inn inn gnd 3f
cw_bp bp gnd 15f
cw_bn bn gnd 15f
cw_tapp tapp gnd 4f
cw_tapn tapn gnd 4f
cw_s2p s2p gnd 3f
cw_s2n s2n gnd 3f
cw_s3p s3p gnd 4f
cw_s3n s3n gnd 4f
cw_outp outp gnd 5f
cw_outn outn gnd 5f

.ends la
