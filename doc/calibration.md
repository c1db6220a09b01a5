# Calibration logic

The calibration logic (rtl/calibration.sv) trims the P load against the N load at start-up. It is a successive-approximation search over the 6-bit trim code, clocked at 20 MHz, with an active-low asynchronous reset. Every output is a flop, so the analog switches that it drives never see a glitch.

A run starts on a rising edge of `start`. We keep the previous value of `start` in a flop that resets to 0, so a `start` tied high (or held high through reset release) runs the calibration once after reset. A rising edge during a run is ignored, and a new rising edge after DONE starts a fresh run from code 32. `start` must be synchronous to `clk`.

## Ports

| Port | Direction | Reset | Function |
|---|---|---|---|
| clk | in | | 20 MHz clock |
| rst_n | in | | asynchronous reset, active low |
| start | in | | a rising edge starts a run |
| cmp | in | | latch output, 1 when the P load is the larger |
| trim[5:0] | out | 32 | trim code, a set bit adds shunt conductance to the P top segment |
| test | out | 0 | turns the 2 x 100 uA test legs on |
| az | out | 0 | preamp auto-zero |
| strobe | out | 0 | the latch decides on its rising edge |
| cal | out | 0 | enables the preamp and test legs |
| park | out | 0 | the LO holds all four switch gates at VBLO |
| done | out | 0 | the code is final and the mixer is back in normal operation |

## Sequence

Cycle numbers count clock edges from the edge that sees the rising `start` (edge 0). Each output changes just after the edge named.

| Edge | Action |
|---|---|
| 0 | CAL, PARK and AZ rise, with the MSB trial code (32) |
| 4 | AZ stays high, so the first bit auto-zeroes for 8 cycles while the preamp reference settles from 0 V |
| 8 | AZ falls and TEST rises |
| 11 | STROBE rises |
| 12 | cmp sampled, MSB kept if cmp is 1, STROBE and TEST fall, AZ rises with the next trial code |
| 12 + 8k | the same for bit 5 - k, for k = 1 to 5 |
| 52 | LSB decided, CAL, PARK and TEST fall |
| 53 | DONE rises |

A bit takes 8 cycles, so DONE rises 53 cycles after start against the specification's 64. The comparator is read at the edge that ends the strobe cycle, 50 ns after the latch fired, so the latch delay of a few ns is of no concern. Note that AZ falls and TEST rises on the same edge. If AZ opens a little late, the preamp auto-zeroes the first part of the test step, but the step rises with the load time constant (about 23 ns), so only a small part of it is lost and the sign of the decision is kept.

For example, with the P load 3 % low the MSB trial (32) leaves R_P below R_N, so cmp is 0 and bit 5 is cleared. The search then ends at code 19 (010011), where R_P is 0.2 ohm above R_N and code 20 would leave it 3.9 ohm below.

## Build

The benches compile the RTL themselves. The co-simulation needs the image built beforehand, from the project root:

```
iverilog -g2012 -o rtl/calibration.vvp rtl/calibration.sv
```

ngspice's `ivlng` library and its VPI module are found in ngspice's own library folder, so no extra step is needed for them.

## Verification

tb/run.tcl builds and runs both Icarus benches from the project root and prints `failures` and `reset_unknowns`. It exits non-zero when a build or a run fails or a figure line is missing. tb/run_test.tcl tests its figure reader.

The self-checking testbench (tb/calibration_tb.sv) wraps the logic in a behavioural load and comparator. The P load is (1 + eps)(1260 ohm + 400 ohm in parallel with 19.2 kohm/code), the N load is 1500 ohm, and the comparator sees 100 uA times R_P - R_N plus an offset, with a 3 ns latch delay. eps is swept from -15 % to +8 % in 0.1 % steps, together with the two values that code 0 and code 63 balance exactly (-9.64 % and +4.68 %), each with offsets of -0.1, 0 and +0.1 mV. A run passes when the final code is within one code of the one that minimises |R_P - R_N + offset / 100 uA|, because the search can only balance what the comparator sees. The testbench also checks the sequence on every cycle (AZ never high with TEST, STROBE only after three cycles of TEST, the code held for 8 cycles before a strobe, six strobes a run, AZ, TEST and STROBE only under CAL and PARK, DONE within 64 cycles), a start pulse during a run, an asynchronous reset in mid-run, and `start` held high through reset release.

The reset test (tb/reset_tb.sv) holds rst_n low with X on `start` and `cmp`, samples every output bit before the first clock edge and after several, and counts the bits that are X or Z.

tests/faults/comparator_inverted.patch inverts the comparator decision. Applied to a copy of the tree, it makes the testbench fail every one of its 700 calibrations.

| Run | Result |
|---|---|
| tclsh tb/run.tcl | failures = 0 (700 calibrations, longest 53 cycles), reset_unknowns = 0 |
| tclsh tb/run.tcl, comparator_inverted.patch applied to a copy | failures = 700 |
| tclsh tb/run_test.tcl | all 9 cases pass |
| Yosys synth | 22 flops, no latches |

## Co-simulation in ngspice

benches/cosim_demo.sp runs the compiled logic inside ngspice through the XSPICE d_cosim model with Icarus. Clock, reset and start come from 100 ohm with 1 ns edges through adc_bridges. Each output goes through a dac_bridge and a kit sg13g2_buf_4 loaded by 30 fF. The comparator is a behavioural B-source, for this demo only. It reads the buffered code, weighs the P load as the trim array does with the P load 3 % low, and answers only while TEST is high. The bridge and d_cosim delays are set to 10 ps in place of their 1 ns defaults.

The deck prints `cycles`, `final_code` and the final level of each trim bit, and echoes the delay of each output edge after the clock edge that launches it. Delays are taken from the clock crossing VDD/2 at the bridge input to the buffered output crossing VDD/2.

| Corner | cycles | final_code | rising outputs | falling outputs |
|---|---|---|---|---|
| tt | 53 | 21 | 188 ps | 177 ps |
| ss_cold | 53 | 21 | 237 ps | 221 ps |
| ff_hot | 53 | 21 | 160 ps | 149 ps |

Every measured edge (the first rise or fall of each output, and the first decision at edge 12) landed on the clock edge that the sequence table gives, at all three corners. The delays of one direction agree within 1 ps, because the RTL is zero-delay and every output has the same bridge, buffer and load.
