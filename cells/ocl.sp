* ocl: Gm-C offset-cancellation integrator

.subckt ocl senp senn vsteerp vsteern vbt vcc gnd

* references from the supply: common mode 0.40*vcc, clamp 0.535*vcc
xrtop vcc clampref gnd rhigh w=1u l=40.9u b=0 $ 58k, 20 uA divider
xrmid clampref vref gnd rhigh w=1u l=11.8u b=0 $ 17k
xrbot vref gnd gnd rhigh w=1u l=35.2u b=0 $ 50k

* bias from vbt
xmref ncasc vbt gnd gnd sg13_lv_nmos w=0.75u l=0.5u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u $ vbt density; about 5 uA at its low drain voltage
xmrefc pbias vref ncasc gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ keeps xmref's drain low, off the supply
xmpb pbias pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmpn nbias pbias vcc vcc sg13_hv_pmos w=3u l=2u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u $ about 1.6 uA
xmnb nbias nbias gnd gnd sg13_lv_nmos w=8u l=80u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ master of the sinks

* The tail is mirrored back from nbias, so it cannot run ahead of the slow, heavily loaded
* nbias line at power-up and pump the outputs high.
xmnt tailsink nbias gnd gnd sg13_lv_nmos w=6.7u l=40u ng=1 as=2p ad=2p ps=13.8u pd=13.8u $ 2.3 uA; half the sinks' length, against channel charge pumping tailsink at power-up
xmntc ptail vref tailsink gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmpt ptail ptail vcc vcc sg13_hv_pmos w=2.5u l=2u ng=1 as=1p ad=1p ps=6u pd=6u

* input filters
xrinp senp gatep gnd rhigh w=1u l=14u b=0 $ 20k, about 1 fF on the fast outputs
xrinn senn gaten gnd rhigh w=1u l=14u b=0

* input pair and cascodes
xmtail source ptail vcc vcc sg13_hv_pmos w=5u l=2u ng=1 as=2p ad=2p ps=10.8u pd=10.8u $ 4.6 uA: loads, shift and 3 uA for the common-mode loop
xmip drainn gatep source source sg13_lv_pmos w=40u l=4.8u ng=4 as=6p ad=4p ps=46u pd=42u $ 192 um2 for 0.16 mV Vt sigma, wide for weak inversion
xmin drainp gaten source source sg13_lv_pmos w=40u l=4.8u ng=4 as=6p ad=4p ps=46u pd=42u
xmcn vsteern cascode drainn drainn sg13_hv_pmos w=10u l=1u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ takes the output swing off the input pair
xmcp vsteerp cascode drainp drainp sg13_hv_pmos w=10u l=1u ng=1 as=4p ad=4p ps=20.8u pd=20.8u

* The cascode gate hangs one narrow diode below the pair's source, so the input pair keeps
* about 0.2 V across it at any input common mode.
xmshift cascode cascode source source sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ 0.24 V more Vsg than the cascodes
xmshifts shiftsink nbias gnd gnd sg13_lv_nmos w=0.3u l=20u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ about 0.2 uA
xmshiftc cascode vref shiftsink gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ shields xmshifts while nbias is still rising

* loads
xmlp vsteerp nbias gnd gnd sg13_lv_nmos w=4u l=80u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ wide against width mismatch, long for strong inversion
xmln vsteern nbias gnd gnd sg13_lv_nmos w=4u l=80u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Common-mode feedback takes its current out of the pair's source node, so only the two
* loads need to match. The resistor between each sensing pair's sources widens its linear
* range, so the common mode stays near vref while the outputs are steered apart.
xmcmap cmsap nbias gnd gnd sg13_lv_nmos w=4.3u l=40u ng=1 as=1.3p ad=1.3p ps=9.2u pd=9.2u $ 1.5 uA each, same length as xmnt so that the balance tracks the tail
xmcmbp cmsbp nbias gnd gnd sg13_lv_nmos w=4.3u l=40u ng=1 as=1.3p ad=1.3p ps=9.2u pd=9.2u
xmcman cmsan nbias gnd gnd sg13_lv_nmos w=4.3u l=40u ng=1 as=1.3p ad=1.3p ps=9.2u pd=9.2u
xmcmbn cmsbn nbias gnd gnd sg13_lv_nmos w=4.3u l=40u ng=1 as=1.3p ad=1.3p ps=9.2u pd=9.2u
xrcmp cmsap cmsbp gnd rhigh w=0.5u l=33.6u b=0 $ 100k, 0.15 V of linear range at 1.5 uA
xrcmn cmsan cmsbn gnd rhigh w=0.5u l=33.6u b=0
xmcsp source vsteerp cmsap gnd sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u $ hv for the drain at the pair's source
xmcrp vcc vref cmsbp gnd sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xmcsn source vsteern cmsan gnd sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xmcrn vcc vref cmsbn gnd sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* The clamp senses the outputs at their gates, so it adds no leakage to the integrator. An
* output that passes clampref turns its sensing device on, and that device takes the tail
* current away from the input pair.
xmclref vcc clampref clampk gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ follower that holds clampk one Vgs below clampref
xrclk clampk gnd gnd rhigh w=1u l=70u b=0 $ 100k, about 4 uA, and present before the bias
xmclp source vsteerp clampk gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ half of xmclref
xmcln source vsteern clampk gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* integrating capacitors
xcf1 vsteerp vsteern cap_cmim w=70u l=70u $ 7.4 pF each, floating for four times the differential value
xcf2 vsteern vsteerp cap_cmim w=70u l=70u
xcgp vsteerp gnd cap_cmim w=36u l=36u $ 1.9 pF for the common-mode loop
xcgn vsteern gnd cap_cmim w=36u l=36u

.ends ocl
