* signal TIA and its replica, with the steered pair's tail
.subckt tia_pair in outs outr vsteerp vsteern vbt vbs vcc gnd

xs in outs vsteerp vtail vbs vcc gnd tia
xr inr outr vsteern vtail vbs vcc gnd tia

* the photodiode's 150 fF, seen by the replica
xcd inr gnd cap_cmim w=10u l=10u

* steered pair tail, 0.8 mA from vbt
* The loop cancels mean photocurrent up to this tail, which falls to 0.62 mA at ss_cold.
xmtail vtail vbt gnd gnd sg13_lv_nmos w=80u l=0.5u ng=16 ad=13.6p as=15.3p pd=5.44u ps=16.12u

.ends tia_pair
