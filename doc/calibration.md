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
| 60 | DONE rises |

A bit takes 8 cycles, so the LSB is decided at edge 52. The comparator is read at the edge that ends the strobe cycle, 50 ns after the latch fired, so the latch delay of a few ns is of no concern. Note that AZ falls and TEST rises on the same edge. If AZ opens a little late, the preamp auto-zeroes the first part of the test step, but the step rises with the load time constant (about 23 ns), so only a small part of it is lost and the sign of the decision is kept.

When PARK falls the LO starts again and the operating common-mode loop takes over from the park loop. It pulls the load common mode to within 10 mV of its level in about 100 ns and within 2 mV in about 230 ns (``park`` bench at tt, schematic), and DONE must not tell the receiver that the mixer is ready before then. The logic therefore waits `LOOP_SETTLE_CYCLES` (a module parameter, 8 by default, which is 400 ns at 20 MHz) after PARK falls before it raises DONE. The whole calibration takes 52 + `LOOP_SETTLE_CYCLES` = 60 cycles from start to DONE, against the specification's 64.

## Search residual

On its own, a successive-approximation search ends on the highest code k that still leaves R_P above R_N, so balance lies between k and k + 1 and operating at k would leave up to a whole trim step (0.12 % of R0 at code 32). The trim array therefore adds half a unit of shunt to the P top segment in operation and takes it off while CAL is high. Every decision is made on the bare code's R_P, and once CAL falls the final code sits halfway into the step from k to k + 1, so the residual is at most half of that step. The logic itself needs nothing for this.

The step of the trim array is not the same at every code, because each unit shunts a top segment that the other units have already lowered. It is 8.1 ohm from code 0 to 1 and 2.9 ohm at code 32 (trim bench at tt), and about 1.6 ohm at code 63. A half unit on the segment scales with it, where a fixed resistance change would be half a step at one code only. The trim bench measures where the operating R_P sits in each step of the search, 0.502 to 0.508 of the way over every code and the three corners.

For example, with the P load 3 % low in the testbench's load model, the MSB trial (32) leaves R_P 72 ohm below R_N, so cmp is 0 and bit 5 is cleared. Code 13 (001101) leaves R_P 0.51 ohm above R_N and code 14 leaves it 4.41 ohm below, so the search ends on 13. In operation the half unit brings R_P at code 13 down by 2.48 ohm, which leaves it 1.97 ohm below R_N, 0.40 of the 4.92 ohm step.

## Build

The benches compile the RTL themselves. The co-simulation needs the image built beforehand, from the project root:

```
iverilog -g2012 -o rtl/calibration.vvp rtl/calibration.sv
```

ngspice's `ivlng` library and its VPI module are found in ngspice's own library folder, so no extra step is needed for them.

## Verification

tb/run.tcl builds and runs both Icarus benches from the project root and prints `failures` and `reset_unknowns`. It exits non-zero when a build or a run fails or a figure line is missing. tb/run_test.tcl tests its figure reader.

The self-checking testbench (tb/calibration_tb.sv) wraps the logic in a behavioural load and comparator. The P load is (1 + eps)(2160 ohm + 400 ohm in parallel with 19.2 kohm/n), where n is the code while CAL is high and the code plus one half in operation, and the N load is 2400 ohm. The comparator sees 100 uA times R_P - R_N plus an offset of -0.1, 0 or +0.1 mV, with a 3 ns latch delay.

The imbalances are:

- eps from -15 % to +8 % in 0.1 % steps, which runs past both ends of the range,
- the two values that put balance exactly on code 0 and on code 63,
- balance, as the search sees it, exactly on every code from 1 to 63, 2 % of a step to either side of each of them, and halfway between every pair of neighbours,

each with all three offsets, 1456 calibrations in all with the runs of the special cases below. The search can only balance what the comparator sees (R_P - R_N + offset / 100 uA), so every check includes the offset. A run passes when the final code is the highest one read as R_P above R_N with CAL high, and the code above it is read below, with exact ties (within 1 uohm) left to the search. In operation no neighbouring code may leave a smaller residual than the final one, to within 2 % of the step between them. That margin allows for the curvature of R_P, which moves the point halfway between two operating codes by up to 1 % of a step at the low codes.

The testbench also checks the sequence on every cycle (AZ never high with TEST, STROBE only after three cycles of TEST, the code held for 8 cycles before a strobe, six strobes a run, AZ, TEST and STROBE only under CAL and PARK, the code held once CAL is low, DONE within 64 cycles), checks that DONE rises at least 400 ns after PARK falls, and covers a start pulse during a run, an asynchronous reset in mid-run, and `start` held high through reset release.

The reset test (tb/reset_tb.sv) holds rst_n low with X on `start` and `cmp` and samples every output bit before the first clock edge and after several. It then releases reset with known inputs, runs one calibration and samples every cycle up to well past DONE. It counts the output bits that were X or Z at any sample, so a flop that is left out of the reset and reaches an output is caught.

tests/faults/comparator_inverted.patch inverts the comparator decision. Applied to a copy of the tree, it makes every one of the 1456 calibrations end on a wrong code and leave a nearer neighbour.

| Run | Result |
|---|---|
| tclsh tb/run.tcl | failures = 0 (1456 calibrations, longest 60 cycles, largest residual 0.503 of the search's step within the range), reset_unknowns = 0 |
| tclsh tb/run.tcl, comparator_inverted.patch applied to a copy | failures = 2912 (every calibration ends on a wrong code, and every one leaves a nearer neighbour) |
| tclsh tb/run.tcl on a copy with the half unit left out of the model | failures = 509 (a nearer neighbour in operation), largest residual 1.000 of a step |
| tclsh tb/run_test.tcl | all 10 cases pass |
| Yosys synth | 22 flops, no latches |
| signoff run signoff/huenull.toml, calibration bench (extracted core with this logic and the earlier N-side shunt, 8 samples at each of tt, ss_cold and ff_hot) | cycles = 60 in every sample, final codes 27 to 39 |

## Co-simulation in ngspice

benches/cosim_demo.sp runs the compiled logic inside ngspice through the XSPICE d_cosim model with Icarus. Clock, reset and start come from 100 ohm with 1 ns edges through adc_bridges. Each output goes through a dac_bridge and a kit sg13g2_buf_4 loaded by 30 fF. The comparator is a behavioural B-source, for this demo only. It reads the buffered code, weighs the P load as the trim array does with the P load 3 % low, and answers only while TEST is high. The bridge and d_cosim delays are set to 10 ps in place of their 1 ns defaults.

The behavioural comparator has no half-step offset. In its load model code 21 leaves R_P 1.1 ohm above R_N and code 22 leaves it 2.7 ohm below, so 21 is both the highest code above balance and the nearest one.

The deck prints `cycles`, `final_code` and the final level of each trim bit, and echoes the delay of each output edge after the clock edge that launches it. Delays are taken from the clock crossing VDD/2 at the bridge input to the buffered output crossing VDD/2. The table is from `signoff sim signoff/huenull.toml cosim --corner CORNER` at each corner, with LOOP_SETTLE_CYCLES at 4. After it was raised to 8 the deck was rerun at tt alone, which gave 60 cycles and code 21; the delays below were not measured again.

| Corner | cycles | final_code | rising outputs | falling outputs |
|---|---|---|---|---|
| tt | 56 | 21 | 188 ps | 177 ps |
| ss_cold | 56 | 21 | 237 ps | 221 ps |
| ff_hot | 56 | 21 | 160 ps | 149 ps |

Every measured edge (the first rise or fall of each output, the first decision at edge 12, PARK and CAL falling at edge 52 and DONE at edge 56 with the settle count at 4) landed on the clock edge that the sequence table gives, at all three corners. The delays of one direction agree within 1 ps, because the RTL is zero-delay and every output has the same bridge, buffer and load.
