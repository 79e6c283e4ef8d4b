* laol: the limiting amplifier's Gm-C offset loop, sets the DC of its input bias

.subckt laol senp senn biasp biasn vbt vcc gnd

* common-mode reference, 0.62 vcc
xrtop vcc vref gnd rhigh w=1u l=64.2u b=0 $ 95k, 10 uA
xrbot vref gnd gnd rhigh w=1u l=104.8u b=0 $ 155k

* bias from vbt
xmref ncasc vbt gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ about 9 uA
xmrefc pbias vref ncasc gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmpb pbias pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmpn nbias pbias vcc vcc sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ 1 uA
xmnb nbias nbias gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* input followers
* The amplifier's outputs sit near vcc - 0.33 V, too high for a pmos pair, so hv followers
* shift them down by about 0.95 V. Their mismatch adds to the loop's own offset, so they
* are large.
xrinp senp gatep gnd rhigh w=0.5u l=30.9u b=0 $ 100k, hides the followers from the outputs
xrinn senn gaten gnd rhigh w=0.5u l=30.9u b=0
xmsfp vcc gatep shiftp gnd sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmsfn vcc gaten shiftn gnd sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmsfcp shiftp vref shiftsinkp gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ keeps the lv sink's drain low
xmsfcn shiftn vref shiftsinkn gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmsfsp shiftsinkp nbias gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 1 uA
xmsfsn shiftsinkn nbias gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* input pair
* Seen through the bias resistors the amplifier's DC gain is only about 6, since stage 1's
* input resistance is near 58 kohm a side. 0.5 uA a side on 10 pF crosses near 0.4 MHz,
* well under the 2.2 MHz pole of the coupling network.
xmtail source pbias vcc vcc sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ 1 uA
xmipa intp shiftp source source sg13_lv_pmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmipb intp shiftp source source sg13_lv_pmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmina intn shiftn source source sg13_lv_pmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xminb intn shiftn source source sg13_lv_pmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u

* loads, mirrored from the common-mode diode
xmlp intp cmgate gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmln intn cmgate gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* integrating capacitors, 10 pF across the two nodes
* The two units face opposite ways, so each node carries one bottom plate.
xcfa intp intn cap_cmim w=57.7u l=57.7u
xcfb intn intp cap_cmim w=57.7u l=57.7u
xcgp intp gnd cap_cmim w=25.8u l=25.8u $ 1 pF for the common-mode loop
xcgn intn gnd cap_cmim w=25.8u l=25.8u

* output followers
* The stage-1 bases draw about 0.9 uA through the bias resistors, and more when hot, which
* would load the integrator, so pmos followers drive biasp and biasn from 5 uA sources.
xmfsp biasp pbias vcc vcc sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=13.2u pd=13.2u
xmfsn biasn pbias vcc vcc sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=13.2u pd=13.2u
xmfp gnd intp biasp biasp sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmfn gnd intn biasn biasn sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* common-mode feedback
* Each output is compared with vref by a pair of its own. The reference sides feed the
* load diode, so a high output turns the loads up and pulls the integrator down.
xmcmtp cmsp pbias vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ 0.5 uA
xmcmtn cmsn pbias vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmcsp gnd biasp cmsp cmsp sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmcrp cmgate vref cmsp cmsp sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmcsn gnd biasn cmsn cmsn sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmcrn cmgate vref cmsn cmsn sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmcd cmgate cmgate gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

.ends laol
