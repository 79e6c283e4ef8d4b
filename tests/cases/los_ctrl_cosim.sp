* los_ctrl through d_cosim: los held with det low, tsel = 00

.param vdd_logic=1.2

* 156.25 MHz clock, first rising edge at 3.2 ns
vclk clk 0 pulse(0 {vdd_logic} 3.15n 100p 100p 3.1n 6.4n)
vrst rst_n 0 pwl(0 0 20.95n 0 21.05n {vdd_logic})
vdet det 0 0
vsq sq_en 0 {vdd_logic}
vtsel1 tsel1 0 0
vtsel0 tsel0 0 0

* one threshold at half the supply: a window would pass x and clock the counter twice
aadc [clk rst_n det sq_en tsel1 tsel0] [clkd rstd detd sqend tsel1d tsel0d] adc
.model adc adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p)

alogic [clkd rstd detd sqend tsel1d tsel0d] [losd sqd] logic
.model logic d_cosim simulation="ivlng" sim_args=["los_ctrl_cosim"]

adac [losd sqd] [los sq] dac
.model dac dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p)
rlos los 0 100k
rsq sq 0 100k

.control
set num_threads=1
tran 10p 70n
* during reset, and 2 + 4 + 2 cycles after release (synchronisers and the count)
meas tran los_reset_v find v(los) at=15n
meas tran los_held_v find v(los) at=66n
meas tran sq_held_v find v(sq) at=66n
echo "los_reset_v = $&los_reset_v"
echo "los_held_v = $&los_held_v"
echo "sq_held_v = $&sq_held_v"
.endc

.end
