* ptat: self-biased delta-Vbe bias source for the vbt and vbs lines
.subckt ptat vbt vbs vcc gnd

* delta-Vbe pair, 2:16 unit HBTs
* The kit draws each HBT's area on its own (10 %) whatever its Nx, so both sides are
* arrays of unit devices. Self-heating is off: a unit dissipates 10 uW at most (0.1 K),
* and the thermal node went to NaN in the cold supply ramp and stalled the operating
* point at 85 C.
xq1_1 base base gnd gnd npn13G2 Nx=1 selft=0
xq1_2 base base gnd gnd npn13G2 Nx=1 selft=0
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

* array dummies, the outer columns of the drawn block
xqd_1 gnd gnd gnd gnd npn13G2 Nx=1 selft=0
xqd_2 gnd gnd gnd gnd npn13G2 Nx=1 selft=0
xqd_3 gnd gnd gnd gnd npn13G2 Nx=1 selft=0
xqd_4 gnd gnd gnd gnd npn13G2 Nx=1 selft=0
xqd_5 gnd gnd gnd gnd npn13G2 Nx=1 selft=0
xqd_6 gnd gnd gnd gnd npn13G2 Nx=1 selft=0

* PTAT resistor, rsil as in the TIA feedback
* The length sets 25 uA per core branch at 27 C, which gives 100 uA on vbt. It is drawn
* in eight series segments, each shortened so that the eight with their contact ends
* have the resistance of one rsil of l=321.9u.
xr_1 emitter rtap1 gnd rsil w=1u l=39.09u b=0
xr_2 rtap1 rtap2 gnd rsil w=1u l=39.09u b=0
xr_3 rtap2 rtap3 gnd rsil w=1u l=39.09u b=0
xr_4 rtap3 rtap4 gnd rsil w=1u l=39.09u b=0
xr_5 rtap4 rtap5 gnd rsil w=1u l=39.09u b=0
xr_6 rtap5 rtap6 gnd rsil w=1u l=39.09u b=0
xr_7 rtap6 rtap7 gnd rsil w=1u l=39.09u b=0
xr_8 rtap7 gnd gnd rsil w=1u l=39.09u b=0

* resistor dummies at both ends of the segments
xrd_1 gnd gnd gnd rsil w=1u l=39.09u b=0
xrd_2 gnd gnd gnd rsil w=1u l=39.09u b=0

* collector cascodes
* xmc1 sits on the diode-connected xq1 units and drives the gate of xmc2, which holds
* the xq2 collectors near one Vbe, so every HBT sees about 0.8 V at any supply.
xmc1 cascode cascode base gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmc2 mirror cascode collector gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* pmos mirror in two-finger units of 2 x 5u, interdigitated in the layout
* xmp1 and xmp2 have two units each, the vbt output xmpt eight (4x the core current).
xmp1_1 cascode mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp1_2 cascode mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp2_1 mirror mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp2_2 mirror mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpt_1 vbt mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpt_2 vbt mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpt_3 vbt mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpt_4 vbt mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpt_5 vbt mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpt_6 vbt mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpt_7 vbt mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpt_8 vbt mirror vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbs output, four units of 2 x 4.725u, 1.89x the core current
xmps_1 vbs_diode mirror vcc vcc sg13_hv_pmos w=9.45u l=2u ng=2 as=3.213p ad=1.7955p ps=20.26u pd=10.21u
xmps_2 vbs_diode mirror vcc vcc sg13_hv_pmos w=9.45u l=2u ng=2 as=3.213p ad=1.7955p ps=20.26u pd=10.21u
xmps_3 vbs_diode mirror vcc vcc sg13_hv_pmos w=9.45u l=2u ng=2 as=3.213p ad=1.7955p ps=20.26u pd=10.21u
xmps_4 vbs_diode mirror vcc vcc sg13_hv_pmos w=9.45u l=2u ng=2 as=3.213p ad=1.7955p ps=20.26u pd=10.21u

* start-up
* xms2 holds the start node high while the cascode line is low, so xms1 pulls the mirror
* gate down. Once the vbs diode conducts, xms3 pulls the start node low and xms1 turns
* off. Running, xms2 has 1 V at most across its long channel and passes under 0.1 uA.
xms1 mirror start gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2 start cascode vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3 start vbs_diode gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vbt reference diode
xmnt vbt vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbs reference diode, degenerated
xmns vbs_diode vbs_diode vbs_source gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrs vbs_source gnd gnd rppd w=1u l=38u b=0

* vbs low-pass, about 90 kHz
* With bcs passives at 85 C it rises to 151 kHz, still under 200 kHz. The rhigh is drawn
* in four series segments with the resistance of one of l=135u.
xrf_1 vbs_diode ftap1 gnd rhigh w=0.5u l=33.675u b=0
xrf_2 ftap1 ftap2 gnd rhigh w=0.5u l=33.675u b=0
xrf_3 ftap2 ftap3 gnd rhigh w=0.5u l=33.675u b=0
xrf_4 ftap3 vbs gnd rhigh w=0.5u l=33.675u b=0
xcf vbs gnd cap_cmim w=52u l=52u

.ends ptat
