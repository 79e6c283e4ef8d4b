* ocl: Gm-C offset-cancellation integrator

.subckt ocl senp senn vsteerp vsteern vbt vcc gnd

* references from the supply: cascodes 0.40*vcc, common mode 0.36*vcc, clamp 0.535*vcc
* The common mode sits below the cascodes' bias, so that at 500 uA of photocurrent the
* steering lines stay more than 0.2 V under the clamp and the steered halves out of triode at
* ff_hot, while the sinks under the cascodes keep their drains.
xrtop vcc clampref gnd rhigh w=1u l=40.9u b=0 $ 58k, 20 uA divider
xrmid clampref vref gnd rhigh w=1u l=11.8u b=0 $ 17k
xrcm vref vcm gnd rhigh w=1u l=3.52u b=0 $ 5k
xrbot vcm gnd gnd rhigh w=1u l=31.68u b=0 $ 45k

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
* Each side is two units of a common-centroid quad, 2 x 20 um / 4.8 um: 192 um2 for 0.16 mV Vt
* sigma, wide for weak inversion.
xmipa drainn gatep source source sg13_lv_pmos w=20u l=4.8u ng=2 as=3p ad=2p ps=23u pd=21u
xmipb drainn gatep source source sg13_lv_pmos w=20u l=4.8u ng=2 as=3p ad=2p ps=23u pd=21u
xmina drainp gaten source source sg13_lv_pmos w=20u l=4.8u ng=2 as=3p ad=2p ps=23u pd=21u
xminb drainp gaten source source sg13_lv_pmos w=20u l=4.8u ng=2 as=3p ad=2p ps=23u pd=21u
xmcn vsteern cascode drainn drainn sg13_hv_pmos w=10u l=1u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ takes the output swing off the input pair
xmcp vsteerp cascode drainp drainp sg13_hv_pmos w=10u l=1u ng=1 as=4p ad=4p ps=20.8u pd=20.8u

* The cascode gate hangs one narrow diode below the pair's source, so the input pair keeps
* about 0.2 V across it at any input common mode.
xmshift cascode cascode source source sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ 0.24 V more Vsg than the cascodes
xmshifts shiftsink nbias gnd gnd sg13_lv_nmos w=0.3u l=20u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ about 0.2 uA
xmshiftc cascode vref shiftsink gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ shields xmshifts while nbias is still rising

* loads
* Each load is two halves of 2 x 80 um in the mirror's rows, in the order p n n p: 4 um wide
* against width mismatch, long for strong inversion.
xmlpa vsteerp nbias gnd gnd sg13_lv_nmos w=2u l=80u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlpb vsteerp nbias gnd gnd sg13_lv_nmos w=2u l=80u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlna vsteern nbias gnd gnd sg13_lv_nmos w=2u l=80u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlnb vsteern nbias gnd gnd sg13_lv_nmos w=2u l=80u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Common-mode feedback takes its current out of the pair's source node, so only the two
* loads need to match. The resistor between each sensing pair's sources widens its linear
* range, so the common mode stays near vcm while the outputs are steered apart.
xmcmap cmsap nbias gnd gnd sg13_lv_nmos w=4.3u l=40u ng=1 as=1.3p ad=1.3p ps=9.2u pd=9.2u $ 1.5 uA each, same length as xmnt so that the balance tracks the tail
xmcmbp cmsbp nbias gnd gnd sg13_lv_nmos w=4.3u l=40u ng=1 as=1.3p ad=1.3p ps=9.2u pd=9.2u
xmcman cmsan nbias gnd gnd sg13_lv_nmos w=4.3u l=40u ng=1 as=1.3p ad=1.3p ps=9.2u pd=9.2u
xmcmbn cmsbn nbias gnd gnd sg13_lv_nmos w=4.3u l=40u ng=1 as=1.3p ad=1.3p ps=9.2u pd=9.2u
xrcmp cmsap cmsbp gnd rhigh w=0.5u l=33.6u b=0 $ 100k, 0.15 V of linear range at 1.5 uA
xrcmn cmsan cmsbn gnd rhigh w=0.5u l=33.6u b=0
xmcsp source vsteerp cmsap gnd sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u $ hv for the drain at the pair's source
xmcrp vcc vcm cmsbp gnd sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xmcsn source vsteern cmsan gnd sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xmcrn vcc vcm cmsbn gnd sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* The clamp senses the outputs at their gates, so it adds no leakage to the integrator. An
* output that passes clampref turns its sensing device on, and that device takes the tail
* current away from the input pair.
xmclref vcc clampref clampk gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ follower that holds clampk one Vgs below clampref
xrclk clampk gnd gnd rhigh w=1u l=70u b=0 $ 100k, about 4 uA, and present before the bias
xmclp source vsteerp clampk gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ half of xmclref
xmcln source vsteern clampk gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* integrating capacitors
* Each is four units of 29.5 x 41.525 um (4900 um2, 7.4 pF), floating for four times the
* differential value; the eight units alternate in a checkerboard, so each side has four
* bottom plates.
xcf1a vsteerp vsteern cap_cmim w=29.5u l=41.525u
xcf1b vsteerp vsteern cap_cmim w=29.5u l=41.525u
xcf1c vsteerp vsteern cap_cmim w=29.5u l=41.525u
xcf1d vsteerp vsteern cap_cmim w=29.5u l=41.525u
xcf2a vsteern vsteerp cap_cmim w=29.5u l=41.525u
xcf2b vsteern vsteerp cap_cmim w=29.5u l=41.525u
xcf2c vsteern vsteerp cap_cmim w=29.5u l=41.525u
xcf2d vsteern vsteerp cap_cmim w=29.5u l=41.525u
xcgp vsteerp gnd cap_cmim w=36u l=36u $ 1.9 pF for the common-mode loop
xcgn vsteern gnd cap_cmim w=36u l=36u

.ends ocl
