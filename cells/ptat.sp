* ptat: self-biased delta-Vbe current source with start-up, bias lines vbt and vbs
.subckt ptat vbt vbs vcc gnd

* delta-Vbe pair, 1:8 in unit devices
xq1 base base gnd gnd npn13G2 Nx=1
xq2_1 collector base emitter gnd npn13G2 Nx=1
xq2_2 collector base emitter gnd npn13G2 Nx=1
xq2_3 collector base emitter gnd npn13G2 Nx=1
xq2_4 collector base emitter gnd npn13G2 Nx=1
xq2_5 collector base emitter gnd npn13G2 Nx=1
xq2_6 collector base emitter gnd npn13G2 Nx=1
xq2_7 collector base emitter gnd npn13G2 Nx=1
xq2_8 collector base emitter gnd npn13G2 Nx=1

* PTAT resistor, rsil like the TIA feedback resistor
* Its length sets 25 uA per core branch at 27 C, so vbt gets 100 uA.
xr emitter gnd gnd rsil w=1u l=322u b=0

* collector cascodes
* xmc1 stacks on the diode-connected xq1 and its drain biases xmc2, which holds the
* collector of xq2 at one Vbe: both HBTs see about 0.8 V, whatever the supply.
xmc1 cascode cascode base gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmc2 mirror cascode collector gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* pmos mirror
xmp1 cascode mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmp2 mirror mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* start-up
* xms2 holds the start node high while the cascode line is low, and xms1 then pulls
* the mirror gate down. Once the vbs diode carries current, xms3 pulls the start node
* low and xms1 turns off. Running, xms2 sees at most about 1 V and its long channel
* keeps that branch well under 1 uA.
xms1 mirror start gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2 start cascode vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3 start vbs_diode gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vbt: 4x the core current into the tails' reference diode
xmpt vbt mirror vcc vcc sg13_hv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmnt vbt vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbs: 1.88x the core current into the sinks' degenerated reference diode
xmps vbs_diode mirror vcc vcc sg13_hv_pmos w=37.6u l=2u ng=8 as=8.554p ad=7.144p ps=50.64u pd=40.64u
xmns vbs_diode vbs_diode vbs_source gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrs vbs_source gnd gnd rppd w=1u l=38u b=0

* vbs low-pass, about 100 kHz
* Sized for 200 kHz or less with bcs passives at 85 C (rhigh at 0.66x, cmim at 0.9x).
xrf vbs_diode vbs gnd rhigh w=0.5u l=135u b=0
xcf vbs gnd cap_cmim w=52u l=52u

.ends ptat
