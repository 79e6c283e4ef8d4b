* losdet: loss-of-signal detector on the limiting amplifier's tap
.subckt losdet tapp tapn th0 th1 det vbt vcc vdd gnd

* gain stage
xrgtop vcc gain_top gnd rppd w=2u l=6.5u $ 0.85 kohm, outputs near 1.8 V, above the tap's highest common mode
xrgp gain_top gainp gnd rppd w=2u l=4.4u $ 600 ohm, with the MIM a pole near 3.9 GHz
xrgn gain_top gainn gnd rppd w=2u l=4.4u
xqgp gainn tapp gain_ep gnd npn13G2 Nx=1 $ smallest HBT: 6.9 fF on each tap against 10 fF
xqgn gainp tapn gain_en gnd npn13G2 Nx=1
xrgdeg gain_ep gain_en gnd rppd w=4u l=2.06u $ 150 ohm, gain 2.5, linear to about 50 mV at the tap
xmgtp gain_ep vbt gnd gnd sg13_lv_nmos w=25u l=0.5u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u $ 0.27 mA, vbt's 10 uA per um
xmgtn gain_en vbt gnd gnd sg13_lv_nmos w=25u l=0.5u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
xcgain gainp gainn cap_cmim w=3u l=3u $ sets the band, so rxfe's noise near 10 GHz stays out

* limiting stage
xrltop vcc limit_top gnd rppd w=2u l=1.3u $ keeps rect_limit under 1.5 V at 2.625 V
xrlp limit_top limitp gnd rppd w=2u l=9u $ 1.2 kohm: gain 7.5, limits at 0.6 V differential
xrln limit_top limitn gnd rppd w=2u l=9u
xqlp limitn gainp limit_e gnd npn13G2 Nx=1
xqln limitp gainn limit_e gnd npn13G2 Nx=1
xmlt limit_e vbt gnd gnd sg13_lv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u $ 0.55 mA
xclimit limitp limitn cap_cmim w=3u l=3u $ second pole, 2.1 GHz from the tap to here

* offset servo
* The kit gives each HBT its own 10 % area mismatch whatever its size, so the gain and
* limiting pairs have about 4 mV of offset each, which the rectifiers would read as a
* signal. The servo nulls the limiting stage's output at DC by steering current out of the
* gain stage's loads.
xrsp limitp servo_p gnd rhigh w=1u l=70u b=0 $ 100 kohm hides the input pair's gate from the limiting stage
xrsn limitn servo_n gnd rhigh w=1u l=70u b=0
xmsp servo_mirror servo_p servo_source gnd sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsn servo servo_n servo_source gnd sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmstail servo_source vbt gnd gnd sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 2 uA, weak inversion for a slow integrator
xmspm servo_mirror servo_mirror vcc vcc sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmspo servo servo_mirror vcc vcc sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The correction pair's reference sits near the middle of the integrator's range, an hv
* nmos diode on an HBT diode, about 1.85 V.
xmsrefp servo_reference bias_p vcc vcc sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 uA
xmsrefd servo_reference servo_reference reference_diode gnd sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ like the servo's input pair
xqsref reference_diode reference_diode gnd gnd npn13G2 Nx=1
xcservo servo gnd cap_cmim w=50u l=50u $ 3.8 pF
xmcp gainp servo correction_p gnd sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcn gainn servo_reference correction_n gnd sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrcp correction_p correction gnd rhigh w=1u l=1.6u b=0 $ 3 kohm, so the servo steers the whole 100 uA over about 0.4 V
xrcn correction_n correction gnd rhigh w=1u l=1.6u b=0
xmct correction vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 0.1 mA covers about 6 sigma of the pairs' offsets

* common mode of each stage
xrgcp gainp gain_cm gnd rhigh w=1u l=3.1u $ 5 kohm, 0.3 mV of base current drop at the dummies
xrgcn gainn gain_cm gnd rhigh w=1u l=3.1u
xcgcm gain_cm gnd cap_cmim w=8u l=8u $ keeps the signal off the dummies
xrlcp limitp limit_cm gnd rhigh w=1u l=3.1u
xrlcn limitn limit_cm gnd rhigh w=1u l=3.1u
xclcm limit_cm gnd cap_cmim w=8u l=8u

* rectifiers
* Each follower is four unit HBTs, since the kit draws every unit's area on its own and a
* rectifier's offset against its dummy reads as a signal.
xrftop vcc follower_top gnd rppd w=2u l=14.5u $ holds these followers' Vce near 1.05 V
xqgp_1 follower_top gainp rect_gain gnd npn13G2 Nx=1
xqgp_2 follower_top gainp rect_gain gnd npn13G2 Nx=1
xqgp_3 follower_top gainp rect_gain gnd npn13G2 Nx=1
xqgp_4 follower_top gainp rect_gain gnd npn13G2 Nx=1
xqgn_1 follower_top gainn rect_gain gnd npn13G2 Nx=1
xqgn_2 follower_top gainn rect_gain gnd npn13G2 Nx=1
xqgn_3 follower_top gainn rect_gain gnd npn13G2 Nx=1
xqgn_4 follower_top gainn rect_gain gnd npn13G2 Nx=1
xmrg rect_gain vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ 0.1 mA; four times as much gained 0.15 dB in the dark
xqlp_1 vcc limitp rect_limit gnd npn13G2 Nx=1
xqlp_2 vcc limitp rect_limit gnd npn13G2 Nx=1
xqlp_3 vcc limitp rect_limit gnd npn13G2 Nx=1
xqlp_4 vcc limitp rect_limit gnd npn13G2 Nx=1
xqln_1 vcc limitn rect_limit gnd npn13G2 Nx=1
xqln_2 vcc limitn rect_limit gnd npn13G2 Nx=1
xqln_3 vcc limitn rect_limit gnd npn13G2 Nx=1
xqln_4 vcc limitn rect_limit gnd npn13G2 Nx=1
xmrl rect_limit vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* dummy rectifiers
xqdgp_1 follower_top gain_cm dummy_gain gnd npn13G2 Nx=1
xqdgp_2 follower_top gain_cm dummy_gain gnd npn13G2 Nx=1
xqdgp_3 follower_top gain_cm dummy_gain gnd npn13G2 Nx=1
xqdgp_4 follower_top gain_cm dummy_gain gnd npn13G2 Nx=1
xqdgn_1 follower_top gain_cm dummy_gain gnd npn13G2 Nx=1
xqdgn_2 follower_top gain_cm dummy_gain gnd npn13G2 Nx=1
xqdgn_3 follower_top gain_cm dummy_gain gnd npn13G2 Nx=1
xqdgn_4 follower_top gain_cm dummy_gain gnd npn13G2 Nx=1
xmdg dummy_gain vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
xqdlp_1 vcc limit_cm dummy_limit gnd npn13G2 Nx=1
xqdlp_2 vcc limit_cm dummy_limit gnd npn13G2 Nx=1
xqdlp_3 vcc limit_cm dummy_limit gnd npn13G2 Nx=1
xqdlp_4 vcc limit_cm dummy_limit gnd npn13G2 Nx=1
xqdln_1 vcc limit_cm dummy_limit gnd npn13G2 Nx=1
xqdln_2 vcc limit_cm dummy_limit gnd npn13G2 Nx=1
xqdln_3 vcc limit_cm dummy_limit gnd npn13G2 Nx=1
xqdln_4 vcc limit_cm dummy_limit gnd npn13G2 Nx=1
xmdl dummy_limit vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* averaging
xrag rect_gain average gnd rppd w=1u l=77.6u $ 20 kohm, rppd for its matching: a little DC flows between the two rectifiers
xral rect_limit average gnd rppd w=1u l=77.6u
xrrg dummy_gain reference gnd rppd w=1u l=77.6u
xrrl dummy_limit reference gnd rppd w=1u l=77.6u
xcaverage average gnd cap_cmim w=21.5u l=21.5u $ 0.7 pF and the comparator's gate, 10 ns with the two 20 kohm
xcreference reference gnd cap_cmim w=21.5u l=21.5u

* threshold
xmbase average vbt gnd gnd sg13_lv_nmos w=1.92u l=10u ng=1 ad=0.653p as=0.653p pd=4.52u ps=4.52u $ about 1 uA per um at L = 10 um; the widths set the assert levels
xmbit0 average vbt bit0_source gnd sg13_lv_nmos w=1.19u l=10u ng=1 ad=0.405p as=0.405p pd=3.06u ps=3.06u
xmbit0_th0 bit0_source th0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, so its drop leaves the unit's current alone
xmbit1 average vbt bit1_source gnd sg13_lv_nmos w=2.84u l=10u ng=1 ad=0.966p as=0.966p pd=6.36u ps=6.36u
xmbit1_th1 bit1_source th1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmboth average vbt both_source gnd sg13_lv_nmos w=0.91u l=10u ng=1 ad=0.309p as=0.309p pd=2.5u ps=2.5u
xmboth_th0 both_source th0 both_stack1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmboth_th1 both_stack1 th1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hysteresis
xmhyst_base average vbt hyst_base_source gnd sg13_lv_nmos w=1.15u l=10u ng=1 ad=0.391p as=0.391p pd=2.98u ps=2.98u $ switched in while lost, 3 dB above the assert level
xmhyst_base_lost hyst_base_source lost gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhyst_bit0 average vbt hyst_bit0_source gnd sg13_lv_nmos w=0.45u l=10u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmhyst_bit0_lost hyst_bit0_source lost hyst_bit0_stack1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhyst_bit0_th0 hyst_bit0_stack1 th0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhyst_bit1 average vbt hyst_bit1_source gnd sg13_lv_nmos w=0.91u l=10u ng=1 ad=0.309p as=0.309p pd=2.5u ps=2.5u
xmhyst_bit1_lost hyst_bit1_source lost hyst_bit1_stack1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhyst_bit1_th1 hyst_bit1_stack1 th1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* comparator
xmpbias bias_p vbt gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpdiode bias_p bias_p vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtail tail bias_p vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 20 uA
xmca sense average tail tail sg13_lv_pmos w=12u l=4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ 48 um2, against a reading of 23 mV at th = 00
xmcr refsense reference tail tail sg13_lv_pmos w=12u l=4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xmsense sense sense gnd gnd sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ long mirrors, their mismatch counts at the input
xmrefsense refsense refsense gnd gnd sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output from vdd
xmdown decide sense gnd gnd sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirrors the comparator into vdd; its gate never passes 0.6 V
xmup mirror refsense gnd gnd sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmdecide decide mirror vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmlostn lost decide gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ vdd domain, gates on decide and lost only
xmlostp lost decide vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdetn det lost gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdetp det lost vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends losdet
