* signal TIA and its replica, with the steered pair's tail
.subckt tia_pair in outs outr vsteerp vsteern vbt vbs vcc gnd

xs in outs vsteerp vtail vbs vcc gnd tia
xr inr outr vsteern vtail vbs vcc gnd tia

* the photodiode's 150 fF, seen by the replica
xcd inr gnd cap_cmim w=10u l=10u

* steered pair tail, 0.6 mA from vbt
xmtail vtail vbt gnd gnd sg13_lv_nmos w=60u l=0.5u ng=12 ad=10.2p as=11.9p pd=4.1u ps=14.8u

.ends tia_pair
