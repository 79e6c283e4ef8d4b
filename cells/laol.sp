* laol: the limiting amplifier's Gm-C offset loop, sets the DC of its input bias
.subckt laol senp senn tail biasp biasn vbf vcc gnd

* It senses stage 3's collectors, ahead of the output stage that the squelch forces, so the
* loop stays closed while the output is muted.

* cascode gate, 0.62 vcc
xrtop vcc vcas gnd rhigh w=1u l=64.2u b=0 $ 95k, 10 uA
xrbot vcas gnd gnd rhigh w=1u l=104.8u b=0 $ 155k

* bias from vbf
* The reference diode is wide, so every pmos source mirrored from it needs under 0.1 V and
* the bias followers still work 0.16 V under vcc at ss_cold.
xmref ncasc vbf gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ about 10 uA
xmrefc pbias vcas ncasc gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmpb pbias pbias vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=8p ad=8p ps=48u pd=48u
xmpn nbias pbias vcc vcc sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 1 uA
xmnb nbias nbias gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* stage 1's tail reference, 0.35 V flat
xmrp pref vbf gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 20 uA
xmpr pref pref vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xmpt tref pref vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xrtref tref gnd gnd rppd w=0.5u l=33.6u $ 17.4k

* input divider and followers
* The 100k resistors hide the followers from stage 3. The 33k across them takes the loop
* gain down by seven, a ratio of rhigh, which the loop's phase margin at ff_cold needs with
* the amplifier's electrothermal gain below 30 MHz, about 2.5 dB, on top.
xrinp senp gatep gnd rhigh w=0.5u l=30.9u b=0
xrinn senn gaten gnd rhigh w=0.5u l=30.9u b=0
xrsh gatep gaten gnd rhigh w=0.5u l=10.3u b=0
xmsfp vcc gatep shiftp gnd sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmsfn vcc gaten shiftn gnd sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmsfcp shiftp vcas shiftsinkp gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ keeps the lv sink's drain low
xmsfcn shiftn vcas shiftsinkn gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmsfsp shiftsinkp nbias gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 1 uA
xmsfsn shiftsinkn nbias gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* input pair
xmtail source pbias vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 0.5 uA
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
* Long and narrow, so each drops about 1.3 V and keeps the pair's drains well under its source
* with the bias near vcc.
xmfsp biasp pbias vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=4p ad=4p ps=24u pd=24u $ 5 uA
xmfsn biasn pbias vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=4p ad=4p ps=24u pd=24u
xmfp gnd intp biasp biasp sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmfn gnd intn biasn biasn sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* common mode from stage 1's tail
* A high tail turns the reference side up, which turns the loads up and pulls the bias down.
xmcmt cms pbias vcc vcc sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ 0.5 uA
xmcs gnd tail cms cms sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmcr cmgate tref cms cms sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmcd cmgate cmgate gnd gnd sg13_lv_nmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

.ends laol
