* rx for users: rxfe, the limiting amplifier, its loop, the detector and the logic as one subcircuit
* The logic runs through d_cosim from build/logic/los_ctrl_cosim (make logic) under $ROOT.
.subckt rx in dout_p dout_n los clk rst_n sq_en th0 th1 tsel0 tsel1 vcc vdd gnd
.include cells/rxfe.sp
.include cells/rx.sp
.include cells/rx_logic.sp
vrx_supply vcc vcc_rx 0
.ends rx
