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

* PTAT resistor, rsil as in the TIA feedback
* The length sets 25 uA per core branch at 27 C, which gives 100 uA on vbt.
xr emitter gnd gnd rsil w=1u l=321.9u b=0

* collector cascodes
* xmc1 sits on the diode-connected xq1 units and drives the gate of xmc2, which holds
* the xq2 collectors near one Vbe, so every HBT sees about 0.8 V at any supply.
xmc1 cascode cascode base gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmc2 mirror cascode collector gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* pmos mirror
xmp1 cascode mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmp2 mirror mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* start-up
* xms2 holds the start node high while the cascode line is low, so xms1 pulls the mirror
* gate down. Once the vbs diode conducts, xms3 pulls the start node low and xms1 turns
* off. Running, xms2 has 1 V at most across its long channel and passes under 0.1 uA.
xms1 mirror start gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2 start cascode vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3 start vbs_diode gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vbt reference diode, 4x the core current
xmpt vbt mirror vcc vcc sg13_hv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmnt vbt vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbs reference diode, 1.89x the core current
xmps vbs_diode mirror vcc vcc sg13_hv_pmos w=37.8u l=2u ng=8 as=8.5995p ad=7.182p ps=50.89u pd=40.84u
xmns vbs_diode vbs_diode vbs_source gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrs vbs_source gnd gnd rppd w=1u l=38u b=0

* vbs low-pass, about 90 kHz
* With bcs passives at 85 C it rises to 151 kHz, still under 200 kHz.
xrf vbs_diode vbs gnd rhigh w=0.5u l=135u b=0
xcf vbs gnd cap_cmim w=52u l=52u

.ends ptat
