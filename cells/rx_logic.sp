* los_ctrl in ngspice through d_cosim and Icarus, on the 1.2 V supply; make logic compiles it
* One threshold at half the supply: a window would pass x and clock the counter twice.
arx_logic_in [clk rst_n det sq_en tsel1 tsel0] [clk_d rst_n_d det_d sq_en_d tsel1_d tsel0_d] rx_logic_in
.model rx_logic_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p)
arx_logic [clk_d rst_n_d det_d sq_en_d tsel1_d tsel0_d] [los_d sq_d] rx_logic
.model rx_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/los_ctrl_cosim"]
arx_logic_out [los_d sq_d] [los sq] rx_logic_out
.model rx_logic_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p)
