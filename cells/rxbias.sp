* rxbias: PTAT, flat and difference bias lines for rx, every current made on rppd
.subckt rxbias vbp vbf vpd vcc gnd

* PTAT core, 4:32 unit HBTs
* The kit gives each unit its own 10 % area spread, so four units on the diode side
* halve the spread of I_P against one. Self-heating is off as in ptat, whose thermal
* node stalled the cold supply ramp. A unit here dissipates 5 uW at most.
xq1_1 base base gnd gnd npn13G2 Nx=1 selft=0
xq1_2 base base gnd gnd npn13G2 Nx=1 selft=0
xq1_3 base base gnd gnd npn13G2 Nx=1 selft=0
xq1_4 base base gnd gnd npn13G2 Nx=1 selft=0
xq2_1 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_2 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_3 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_4 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_5 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_6 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_7 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_8 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_9 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_10 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_11 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_12 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_13 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_14 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_15 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_16 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_17 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_18 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_19 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_20 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_21 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_22 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_23 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_24 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_25 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_26 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_27 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_28 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_29 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_30 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_31 collector base emitter gnd npn13G2 Nx=1 selft=0
xq2_32 collector base emitter gnd npn13G2 Nx=1 selft=0

* PTAT resistor, two 8.7 kohm units for 12.5 uA a branch
* The core runs at twice the current a unit would need. ngspice's gmin stepping puts a
* conductance on every internal node of the 36 HBTs, and at 6.25 uA a branch the lines
* moved so far on the way down that the limiting amplifier's operating point often failed.
xr_1 emitter gnd gnd rppd w=2u l=66.51u b=0
xr_2 emitter gnd gnd rppd w=2u l=66.51u b=0

* collector cascodes, which hold the xq2 collectors near one Vbe
xmc1 cascode cascode base gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmc2 mirror cascode collector gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* core mirror, one 5 um finger per 6.25 uA
xmp1 cascode mirror vcc vcc sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp2 mirror mirror vcc vcc sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* PTAT start-up
* A trickle of about 40 nA from vcc into the cascode diode leaves the core no state
* without current, so there is one DC solution and nothing to switch off. It adds
* about 0.15 % to I_P.
xmsp cascode gnd vcc vcc sg13_hv_pmos w=0.3u l=120u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Vbe over rppd
* The follower xmf holds Vbe of xq3 across xr1 and carries that current, which xmp3
* returns to xq3's collector. The loop settles where xq3's own current gives the Vbe.
xq3 vbe_collector vbe_base gnd gnd npn13G2 Nx=1 selft=0
xr1 vbe_base gnd gnd rppd w=1u l=448u b=0 $ 116 kohm, about 6 uA at 27 C
xmc3 vbe_drive cascode vbe_collector gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmf vbe_mirror vbe_drive vbe_base gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpf vbe_mirror vbe_mirror vcc vcc sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp3 vbe_drive vbe_mirror vcc vcc sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* vbe_drive is the loop's only high-impedance node. About 0.6 pF there makes it the
* dominant pole; without it the loop rings after a step.
xcd vbe_drive gnd cap_cmim w=20u l=20u

* Vbe start-up
* A PTAT copy of 0.3 uA into the drive node does the same for this loop. xq3 takes it
* on top of the mirrored current, which raises its Vbe, and so the Vbe line, by 0.2 %.
xmsg vbe_drive mirror vcc vcc sg13_hv_pmos w=0.6u l=10u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* vbp reference, 16 core fingers
xmpp vbp mirror vcc vcc sg13_hv_pmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ 100 uA
xmnp vbp vbp gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbf reference
* The PTAT and Vbe shares were fitted so that a copy with its drain at 0.4 V stays
* within 0.7 % from -40 to 85 C at every process corner and at the crossings. The
* share of PTAT is a little over flat because rppd rises 170 ppm/K.
xmfp vbf mirror vcc vcc sg13_hv_pmos w=27.25u l=4u ng=5 as=5.995p ad=5.995p ps=34.9u pd=34.9u $ 34 uA PTAT
xmfg vbf vbe_mirror vcc vcc sg13_hv_pmos w=53.96u l=4u ng=11 as=10.99p ad=10.99p ps=63.35u pd=63.35u $ 66 uA Vbe
xmnf vbf vbf gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* flat copy at 0.72 / 8 of vbf
xmdp flat mirror vcc vcc sg13_hv_pmos w=2.45u l=4u ng=1 as=0.833p ad=0.833p ps=5.58u pd=5.58u
xmdg flat vbe_mirror vcc vcc sg13_hv_pmos w=4.86u l=4u ng=1 as=1.6524p ad=1.6524p ps=10.4u pd=10.4u
xmdf flat flat gnd gnd sg13_hv_nmos w=20u l=8u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 9 uA

* difference at an eighth of the scale
* 12.5 uA PTAT in, 9 uA flat out, and the rest (3.5 uA at 27 C, about 0.6 uA at -40 C) into
* xmxd. The diode is sized to the current density of xmdf, so xmxf's drain sits where
* xmdf's does.
xmxp difference mirror vcc vcc sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmxf difference flat gnd gnd sg13_hv_nmos w=20u l=8u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmxd difference difference gnd gnd sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* 8x copy into the vpd diode
* The cascode keeps xmxc's drain near xmxd's. Without it the 1 V difference in drain
* voltage adds 10 % to vpd's current, which then no longer tracks I_P - k I_F.
xmxc sink difference gnd gnd sg13_hv_nmos w=64u l=8u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmxk vpd cascode sink gnd sg13_hv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* vpd reference
xmpd vpd vpd vcc vcc sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 28 uA, copies within 2 % for 0.6 to 1 V across

.ends rxbias
