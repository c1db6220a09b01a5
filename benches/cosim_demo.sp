Calibration logic in d_cosim with Icarus, against a behavioural comparator

* build first: iverilog -g2012 -o rtl/calibration.vvp rtl/calibration.sv

* A P load 3 % low lies between codes 21 and 22, and 21 leaves it 1.1 ohm above the N load.
.param imbalance = -0.03
.param period = 50n

vdd VDD 0 {vdd}

* clock, reset and start from 100 ohm with 1 ns edges
vclk clk_src 0 PULSE(0 {vdd} 25n 1n 1n {period/2 - 1n} {period})
rclk clk_src CLK 100
cclk CLK 0 20f
vrst rst_src 0 PWL(0 0 100n 0 101n {vdd})
rrst rst_src RST_N 100
crst RST_N 0 20f
vstart start_src 0 PWL(0 0 200n 0 201n {vdd})
rstart start_src START 100
cstart START 0 20f

* The XSPICE delays are cut from their 1 ns defaults to 10 ps, so the timing seen on the
* buffered outputs is that of the kit's cells rather than of the bridges.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/rtl/calibration.vvp"] delay=10p

ain [CLK RST_N START CMP] [clk_bit rst_n_bit start_bit cmp_bit] to_logic

* vector ports MSB first, in declaration order
adut [clk_bit rst_n_bit start_bit cmp_bit]
+ [t5_bit t4_bit t3_bit t2_bit t1_bit t0_bit test_bit az_bit strobe_bit cal_bit park_bit done_bit] logic

aout [t5_bit t4_bit t3_bit t2_bit t1_bit t0_bit test_bit az_bit strobe_bit cal_bit park_bit done_bit]
+ [T5_D T4_D T3_D T2_D T1_D T0_D TEST_D AZ_D STROBE_D CAL_D PARK_D DONE_D] to_analog

* output buffers with 30 fF of wire and switch gates
X5 T5 T5_D VDD 0 sg13g2_buf_4
X4 T4 T4_D VDD 0 sg13g2_buf_4
X3 T3 T3_D VDD 0 sg13g2_buf_4
X2 T2 T2_D VDD 0 sg13g2_buf_4
X1 T1 T1_D VDD 0 sg13g2_buf_4
X0 T0 T0_D VDD 0 sg13g2_buf_4
XTEST TEST TEST_D VDD 0 sg13g2_buf_4
XAZ AZ AZ_D VDD 0 sg13g2_buf_4
XSTROBE STROBE STROBE_D VDD 0 sg13g2_buf_4
XCAL CAL CAL_D VDD 0 sg13g2_buf_4
XPARK PARK PARK_D VDD 0 sg13g2_buf_4
XDONE DONE DONE_D VDD 0 sg13g2_buf_4
c5 T5 0 30f
c4 T4 0 30f
c3 T3 0 30f
c2 T2 0 30f
c1 T1 0 30f
c0 T0 0 30f
ctest TEST 0 30f
caz AZ 0 30f
cstrobe STROBE 0 30f
ccal CAL 0 30f
cpark PARK 0 30f
cdone DONE 0 30f

* Comparator stand-in for this demo only. It reads the buffered code, weighs the P load as
* the trim array does, and gives 1 when the P load is the larger, but only while TEST is on,
* so a decision sampled outside TEST reads as 0.
.func level(x) {0.5 * (1 + tanh(40 * (x - vdd / 2)))}
.func load_p(code) {(1 + imbalance) * (960 + 400 * 19.2k / (19.2k + 400 * code))}
bcmp cmp_src 0 V = {vdd} * level(v(TEST))
+ * 0.5 * (1 + tanh(100u * (load_p(level(v(T0)) + 2 * level(v(T1)) + 4 * level(v(T2))
+ + 8 * level(v(T3)) + 16 * level(v(T4)) + 32 * level(v(T5))) - 1200) / 20u))
rcmp cmp_src CMP 100
ccmp CMP 0 20f

.control
set num_threads=1
save VDD CLK START T0 T1 T2 T3 T4 T5 TEST AZ STROBE CAL PARK DONE
* The bridges see an edge only at an analog time point, so the step bounds the timing error.
tran 50p 3.6u

let threshold = v(VDD)[0] / 2
let last = length(time) - 1

* cycles from the clock edge that takes START to the one that raises DONE
meas tran period trig v(CLK) val=$&threshold rise=2 targ v(CLK) val=$&threshold rise=3
meas tran t_start when v(START)=$&threshold rise=1
meas tran t_take when v(CLK)=$&threshold rise=1 td=$&t_start
meas tran t_done when v(DONE)=$&threshold rise=1
let cycles = floor((t_done - t_take) / period + 0.5)
print cycles

* final code from the buffered bits
let t5_final_v = v(T5)[last]
let t4_final_v = v(T4)[last]
let t3_final_v = v(T3)[last]
let t2_final_v = v(T2)[last]
let t1_final_v = v(T1)[last]
let t0_final_v = v(T0)[last]
let final_code = 32 * (t5_final_v gt threshold) + 16 * (t4_final_v gt threshold)
+ + 8 * (t3_final_v gt threshold) + 4 * (t2_final_v gt threshold)
+ + 2 * (t1_final_v gt threshold) + (t0_final_v gt threshold)
print final_code
print t5_final_v t4_final_v t3_final_v t2_final_v t1_final_v t0_final_v

* output edges after the clock edge that launches them
meas tran cal_rise when v(CAL)=$&threshold rise=1
meas tran park_rise when v(PARK)=$&threshold rise=1
meas tran az_rise when v(AZ)=$&threshold rise=1
meas tran az_fall when v(AZ)=$&threshold fall=1
meas tran test_rise when v(TEST)=$&threshold rise=1
meas tran strobe_rise when v(STROBE)=$&threshold rise=1
meas tran strobe_fall when v(STROBE)=$&threshold fall=1
meas tran test_fall when v(TEST)=$&threshold fall=1
meas tran t4_rise when v(T4)=$&threshold rise=1
meas tran t5_fall when v(T5)=$&threshold fall=1
meas tran park_fall when v(PARK)=$&threshold fall=1
meas tran cal_fall when v(CAL)=$&threshold fall=1
foreach edge cal_rise park_rise az_rise az_fall test_rise strobe_rise strobe_fall test_fall t4_rise t5_fall park_fall cal_fall t_done
  let cycle = floor(($edge - t_take) / period)
  let delay_ps = floor(($edge - t_take - cycle * period) * 1e12 + 0.5)
  echo "$edge: clock edge $&cycle plus $&delay_ps ps"
end
.endc

.end
