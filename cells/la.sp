* la: limiting amplifier behind rxfe, AC-coupled, input followers, three gain stages and a CML output
.subckt la inp inn outp outn tapp tapn s3p s3n e1 biasp biasn sq vbp vbf vpd vcc gnd selft=1

* selft=0 turns the HBTs' self-heating off for small-signal benches: ngspice's AC analysis
* gives the thermal feedback the opposite sign to its own DC and transient solutions.

* Tails of the gain stages mirror vbp, a PTAT current made on rppd, so each stage's gm x RL is
* ln(N) x RL / R of like resistors. Their level drops carry a flat current instead: a pmos
* source on vpd feeds each common-mode node with I_P - 0.72 I_F, so the drop resistor carries
* 0.72 I_F alone. The output stage and the mute run on vbf, so the swing and
* the squelch level are I_F x R of like resistors too. The input followers run on vbp.

* input coupling, top plates towards rxfe
* The followers draw about 1 uA of base current, so the 200 kohm sets the corner at 0.5 MHz
* where stage 1's own 60 kohm would have held it above 1.7 MHz.
xcinp inp bp cap_cmim w=32.7u l=32.7u $ 1.6 pF
xcinn inn bn cap_cmim w=32.7u l=32.7u
xrbp biasp bp gnd rhigh w=0.5u l=61.7u b=0 $ 200k
xrbn biasn bn gnd rhigh w=0.5u l=61.7u b=0

* input followers
* Their PTAT current drops 0.40 V on xrfc when cold and 0.61 V when hot. Cold, the bias sits
* within 0.3 V of vcc, and the small drop keeps the followers out of saturation. Hot and at
* 2.625 V, the larger drop keeps their Vce under 1.4 V while 1 mApp swings their bases down.
xrfc vcc fc gnd rppd w=4u l=19.4u $ 1.28k
xqfp fc bp g1p gnd npn13G2 Nx=1 selft={selft}
xqfn fc bn g1n gnd npn13G2 Nx=1 selft={selft}
xmfp g1p vbp gnd gnd sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=4p pd=23u ps=26u $ 200 uA
xmfn g1n vbp gnd gnd sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=4p pd=23u ps=26u

* thermal lag on the followers
* Stage 1's HBTs heat on signal and take about 8 % more gain below 30 MHz, with a time
* constant near 5 ns, so the tap rises by 0.6 % over seven bits after a step. This pair pulls
* more current from each follower as its own output rises, through a 5 ns low-pass, and
* takes the same 8 % off the followers' gain below 30 MHz. Its conductance is 1 / (R/2 + 1/gm)
* of rppd and the tails' PTAT current, and it feeds back negatively, so it cannot latch.
xqlp g1p blp elp gnd npn13G2 Nx=1 selft={selft}
xqln g1n bln eln gnd npn13G2 Nx=1 selft={selft}
xrle elp eln gnd rppd w=1u l=4.8u $ 1.3k
xrlp g1p blp gnd rppd w=0.5u l=76.7u $ 40k
xrln g1n bln gnd rppd w=0.5u l=76.7u
xclp blp gnd cap_cmim w=9.1u l=9.1u $ 125 fF
xcln bln gnd cap_cmim w=9.1u l=9.1u
xmtlp elp vbp gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.5u ps=3.5u $ 25 uA
xmtln eln vbp gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.5u ps=3.5u

* stage 1, collectors are the tap
xrd1 vcc top1 gnd rppd w=5u l=21.7u $ 1.14k, 0.88 V
xmd1 top1 vpd vcc vcc sg13_lv_pmos w=96u l=1u ng=24 ad=16.3p as=17p pd=104u ps=112u
xrl1p top1 tapp gnd rppd w=4u l=3.73u $ 260 ohm
xrl1n top1 tapn gnd rppd w=4u l=3.73u
xq1p tapn g1p e1 gnd npn13G2 Nx=1 selft={selft}
xq1n tapp g1n e1 gnd npn13G2 Nx=1 selft={selft}
xmt1 e1 vbp gnd gnd sg13_lv_nmos w=120u l=0.5u ng=24 ad=20.4p as=21.2p pd=13.6u ps=20u $ 1.2 mA

* Below about 1.9 V of supply when cold, the bias cannot lift stage 1's emitters clear of its
* tail, which then pulls e1 to ground with the pair carrying almost nothing, and the taps
* follow vcc. xmk1 then carries the tail current from top1, so top1 keeps its drop and the
* taps stay with it. In operation e1 sits 0.35 V up, where xmk1's gate is at most 0.12 V
* over its source and it passes under a microamp.
xmk1 top1 vbp e1 gnd sg13_lv_nmos w=120u l=0.5u ng=24 ad=20.4p as=21.2p pd=13.6u ps=20u

* stage 2
xrd2 vcc top2 gnd rppd w=13u l=16.8u $ 340 ohm, 0.73 V, which keeps stage 2 under 1.5 V under 1 mApp at 2.625 V
xmd2 top2 vpd vcc vcc sg13_lv_pmos w=208u l=1u ng=52 ad=35.4p as=36.1p pd=226u ps=234u
xrl2p top2 s2p gnd rppd w=6u l=3.2u $ 150 ohm
xrl2n top2 s2n gnd rppd w=6u l=3.2u
xq2pa s2n tapp e2 gnd npn13G2 Nx=1 selft={selft}
xq2pb s2n tapp e2 gnd npn13G2 Nx=1 selft={selft}
xq2na s2p tapn e2 gnd npn13G2 Nx=1 selft={selft}
xq2nb s2p tapn e2 gnd npn13G2 Nx=1 selft={selft}
xmt2 e2 vbp gnd gnd sg13_lv_nmos w=260u l=0.5u ng=52 ad=44.2p as=45.9p pd=17.7u ps=27.2u $ 2.6 mA

* stage 3, collectors are the loop's sense point
* The MIM across the emitter resistor puts a zero near the output stage's pole, which
* flattens the chain's response.
xrd3 vcc top3 gnd rppd w=9u l=10.95u $ 325 ohm
xmd3 top3 vpd vcc vcc sg13_lv_pmos w=168u l=1u ng=42 ad=28.6p as=29.2p pd=183u ps=190u
xrl3p top3 s3p gnd rppd w=6u l=1.69u $ 85 ohm
xrl3n top3 s3n gnd rppd w=6u l=1.69u
xq3p s3n s2p e3p gnd npn13G2 Nx=3 selft={selft}
xq3n s3p s2n e3n gnd npn13G2 Nx=3 selft={selft}
xrdeg3 e3p e3n gnd rppd w=10u l=2.2u $ 64 ohm
xcdeg3 e3p e3n cap_cmim w=18u l=18u $ 490 fF
xmt3p e3p vbp gnd gnd sg13_lv_nmos w=105u l=0.5u ng=21 ad=17.9p as=18.6p pd=12u ps=18u $ 1.05 mA
xmt3n e3n vbp gnd gnd sg13_lv_nmos w=105u l=0.5u ng=21 ad=17.9p as=18.6p pd=12u ps=18u

* output stage
* 2.4 mA into 113 ohm gives 0.27 V a side when switched.
xrd4 vcc top4 gnd rppd w=14u l=4.09u $ 81 ohm
xrl4p top4 outp gnd rppd w=6u l=2.35u $ 113 ohm
xrl4n top4 outn gnd rppd w=6u l=2.35u
xq4pa outn s3p e4 gnd npn13G2 Nx=1 selft={selft}
xq4pb outn s3p e4 gnd npn13G2 Nx=1 selft={selft}
xq4na outp s3n e4 gnd npn13G2 Nx=1 selft={selft}
xq4nb outp s3n e4 gnd npn13G2 Nx=1 selft={selft}

* The output tail's drain passes 1.3 V at ff_hot and when muted, so an hv cascode takes
* it. Its gate sits on top1, a quiet common-mode node 0.88 V under vcc.
xmt4c e4 top1 t4 gnd sg13_hv_nmos w=225u l=0.5u ng=46 ad=38.2p as=39.5p pd=15.6u ps=23.4u $ wide for a small Vgs at ss_hot
xmt4 t4 vbf gnd gnd sg13_lv_nmos w=240u l=0.5u ng=48 ad=40.8p as=42.5p pd=16.3u ps=24.9u $ 2.4 mA

* squelch
* With sq high, sqa falls and xmsw lets go, so only xmsf's 50 uA flows in xrm and the mute
* node sits 0.35 V under vcc. That is 0.3 V above stage 3's collectors, so the mute pair
* takes the whole output tail and pulls outp down, and 0.1 V above outp's muted level, so
* the pair stays out of saturation. With sq low both sinks hold it 1.07 V under vcc. The
* fixed sink sits under an hv cascode on top1, as the output tail does.
xra vcc sqa gnd rhigh w=0.5u l=46u b=0 $ with xrb, sqa near 0.48 vcc, under 1.5 V for xmsq
xrb sqa gnd gnd rhigh w=0.5u l=42.5u b=0
xmsq sqa sq gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsw mute sqa msource gnd sg13_hv_nmos w=16u l=0.5u ng=4 as=3.2p ad=2.7p ps=19u pd=16u
xmsi msource vbf gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=2.6p pd=5.7u ps=10.6u $ 100 uA
xmsfc mute top1 mfixed gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmsf mfixed vbf gnd gnd sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.3p as=1.3p pd=5.5u ps=5.5u $ 50 uA
xrm vcc mute gnd rppd w=1u l=27u $ 7.1k
xqma outp mute e4 gnd npn13G2 Nx=1 selft={selft}
xqmb outp mute e4 gnd npn13G2 Nx=1 selft={selft}

* wire loads
* The coupling capacitor's bottom plate is Metal5 over substrate: 1070 um2 at 7.1 aF/um2
* and 131 um of edge at 53 aF/um.
cw_inp inp gnd 3f
cw_inn inn gnd 3f
cw_bp bp gnd 15f
cw_bn bn gnd 15f
cw_g1p g1p gnd 3f
cw_g1n g1n gnd 3f
cw_tapp tapp gnd 4f
cw_tapn tapn gnd 4f
cw_s2p s2p gnd 3f
cw_s2n s2n gnd 3f
cw_s3p s3p gnd 4f
cw_s3n s3n gnd 4f
cw_outp outp gnd 5f
cw_outn outn gnd 5f

.ends la
