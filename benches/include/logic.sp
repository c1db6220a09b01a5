* calibration logic in d_cosim with Icarus, its 20 MHz clock from 100 ohm with 1 ns edges,
* and its outputs through the kit's buffers; build rtl/calibration.vvp first
.param period=50n tstart=2.2u
vclk clk_src 0 PULSE(0 {vdd} 25n 1n 1n {period/2 - 1n} {period})
rclk clk_src CLK 100
cclk CLK 0 20f
vrst rst_src 0 PWL(0 0 300n 0 301n {vdd})
rrst rst_src RST_N 100
crst RST_N 0 20f
vstart start_src 0 PWL(0 0 {tstart} 0 {tstart + 1n} {vdd})
rstart start_src START 100
cstart START 0 20f

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/rtl/calibration.vvp"] delay=10p

ain [CLK RST_N START CMP] [clk_bit rst_n_bit start_bit cmp_bit] to_logic
* vector ports MSB first, in declaration order
adut [clk_bit rst_n_bit start_bit cmp_bit]
+ [t5_bit t4_bit t3_bit t2_bit t1_bit t0_bit test_bit az_bit strobe_bit cal_bit park_bit done_bit] logic
aout [t5_bit t4_bit t3_bit t2_bit t1_bit t0_bit test_bit az_bit strobe_bit cal_bit park_bit done_bit]
+ [T5_D T4_D T3_D T2_D T1_D T0_D TEST_D AZ_D STROBE_D CAL_D PARK_D DONE_D] to_analog

XB5 T5 T5_D VDD 0 sg13g2_buf_4
XB4 T4 T4_D VDD 0 sg13g2_buf_4
XB3 T3 T3_D VDD 0 sg13g2_buf_4
XB2 T2 T2_D VDD 0 sg13g2_buf_4
XB1 T1 T1_D VDD 0 sg13g2_buf_4
XB0 T0 T0_D VDD 0 sg13g2_buf_4
XBTEST TEST TEST_D VDD 0 sg13g2_buf_4
XBAZ AZ AZ_D VDD 0 sg13g2_buf_4
XBSTROBE STROBE STROBE_D VDD 0 sg13g2_buf_4
XBCAL CAL CAL_D VDD 0 sg13g2_buf_4
XBPARK PARK_L PARK_D VDD 0 sg13g2_buf_4
XBDONE DONE DONE_D VDD 0 sg13g2_buf_4

* wire to the IP's pins
CW5 T5 0 20f
CW4 T4 0 20f
CW3 T3 0 20f
CW2 T2 0 20f
CW1 T1 0 20f
CW0 T0 0 20f
CWTEST TEST 0 20f
CWAZ AZ 0 20f
CWSTROBE STROBE 0 20f
CWCAL CAL 0 20f
CWPARK PARK_L 0 20f
CWDONE DONE 0 20f
