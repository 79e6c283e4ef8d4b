* losdet: loss-of-signal detector on the limiting amplifier's tap
.subckt losdet tapp tapn th0 th1 det vbt vcc vdd gnd

* gain stage
xrgtop vcc gain_top gnd rppd w=2u l=6.5u
xrgp gain_top gainp gnd rppd w=2u l=4.4u
xrgn gain_top gainn gnd rppd w=2u l=4.4u
xqgp gainn tapp gain_ep gnd npn13G2 Nx=1
xqgn gainp tapn gain_en gnd npn13G2 Nx=1
xrgdeg gain_ep gain_en gnd rppd w=4u l=2.06u
xmgtp gain_ep vbt gnd gnd sg13_lv_nmos w=25u l=0.5u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
xmgtn gain_en vbt gnd gnd sg13_lv_nmos w=25u l=0.5u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
xcgain gainp gainn cap_cmim w=3u l=3u

* limiting stage
xrltop vcc limit_top gnd rppd w=2u l=1.3u
xrlp limit_top limitp gnd rppd w=2u l=9u
xrln limit_top limitn gnd rppd w=2u l=9u
xqlp limitn gainp limit_e gnd npn13G2 Nx=1
xqln limitp gainn limit_e gnd npn13G2 Nx=1
xmlt limit_e vbt gnd gnd sg13_lv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
xclimit limitp limitn cap_cmim w=3u l=3u

* offset servo
* The kit gives each HBT its own 10 % area mismatch whatever its size, so the gain and
* limiting pairs have about 4 mV of offset each, which the rectifiers would read as a
* signal. The servo nulls the limiting stage's output at DC by steering current out of the
* gain stage's loads; its integrator settles in about 5 us.
xrsp limitp servo_p gnd rhigh w=1u l=70u b=0
xrsn limitn servo_n gnd rhigh w=1u l=70u b=0
xmsp servo_mirror servo_p servo_source gnd sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsn servo servo_n servo_source gnd sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmstail servo_source vbt gnd gnd sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmspm servo_mirror servo_mirror vcc vcc sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmspo servo servo_mirror vcc vcc sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsrefp servo_reference servo_reference vcc vcc sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsrefn servo_reference vbt gnd gnd sg13_lv_nmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcservo servo gnd cap_cmim w=50u l=50u
xmcp gainp servo correction_p gnd sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcn gainn servo_reference correction_n gnd sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrcp correction_p correction gnd rhigh w=1u l=3u b=0
xrcn correction_n correction gnd rhigh w=1u l=3u b=0
xmct correction vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* common mode of each stage
xrgcp gainp gain_cm gnd rhigh w=1u l=3.1u
xrgcn gainn gain_cm gnd rhigh w=1u l=3.1u
xcgcm gain_cm gnd cap_cmim w=8u l=8u
xrlcp limitp limit_cm gnd rhigh w=1u l=3.1u
xrlcn limitn limit_cm gnd rhigh w=1u l=3.1u
xclcm limit_cm gnd cap_cmim w=8u l=8u

* rectifiers
* Each follower is four unit HBTs, since the kit draws every unit's area on its own and a
* rectifier's offset against its dummy reads as a signal.
xrftop vcc follower_top gnd rppd w=2u l=14.5u
xqgp_1 follower_top gainp rect_gain gnd npn13G2 Nx=1
xqgp_2 follower_top gainp rect_gain gnd npn13G2 Nx=1
xqgp_3 follower_top gainp rect_gain gnd npn13G2 Nx=1
xqgp_4 follower_top gainp rect_gain gnd npn13G2 Nx=1
xqgn_1 follower_top gainn rect_gain gnd npn13G2 Nx=1
xqgn_2 follower_top gainn rect_gain gnd npn13G2 Nx=1
xqgn_3 follower_top gainn rect_gain gnd npn13G2 Nx=1
xqgn_4 follower_top gainn rect_gain gnd npn13G2 Nx=1
xmrg rect_gain vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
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
xrag rect_gain average gnd rhigh w=1u l=13.5u
xral rect_limit average gnd rhigh w=1u l=13.5u
xrrg dummy_gain reference gnd rhigh w=1u l=13.5u
xrrl dummy_limit reference gnd rhigh w=1u l=13.5u
xcaverage average gnd cap_cmim w=25.8u l=25.8u
xcreference reference gnd cap_cmim w=25.8u l=25.8u

* threshold
xmbase average vbt gnd gnd sg13_lv_nmos w=2.03u l=10u ng=1 ad=0.69p as=0.69p pd=4.74u ps=4.74u
xmbit0 average vbt bit0_source gnd sg13_lv_nmos w=1.2u l=10u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmbit0_th0 bit0_source th0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbit1 average vbt bit1_source gnd sg13_lv_nmos w=2.81u l=10u ng=1 ad=0.955p as=0.955p pd=6.3u ps=6.3u
xmbit1_th1 bit1_source th1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmboth average vbt both_source gnd sg13_lv_nmos w=0.9u l=10u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmboth_th0 both_source th0 both_stack1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmboth_th1 both_stack1 th1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hysteresis
xmhyst_base average vbt hyst_base_source gnd sg13_lv_nmos w=1.23u l=10u ng=1 ad=0.418p as=0.418p pd=3.14u ps=3.14u
xmhyst_base_lost hyst_base_source lost gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhyst_bit0 average vbt hyst_bit0_source gnd sg13_lv_nmos w=0.43u l=10u ng=1 ad=0.146p as=0.146p pd=1.54u ps=1.54u
xmhyst_bit0_lost hyst_bit0_source lost hyst_bit0_stack1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhyst_bit0_th0 hyst_bit0_stack1 th0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhyst_bit1 average vbt hyst_bit1_source gnd sg13_lv_nmos w=0.9u l=10u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmhyst_bit1_lost hyst_bit1_source lost hyst_bit1_stack1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhyst_bit1_th1 hyst_bit1_stack1 th1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* comparator
xmpbias bias_p vbt gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpdiode bias_p bias_p vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtail tail bias_p vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmca sense average tail tail sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmcr refsense reference tail tail sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmsense sense sense gnd gnd sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrefsense refsense refsense gnd gnd sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output from vdd
xmdown decide sense gnd gnd sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmup mirror refsense gnd gnd sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdecide decide mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmlostn lost decide gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlostp lost decide vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdetn det lost gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdetp det lost vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends losdet
