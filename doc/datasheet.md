# Huenull datasheet

Huenull is the I-channel downconverter of a zero-IF FDD cellular receiver at 2.14 GHz on IHP SG13G2, built from sg13_lv devices only. It takes the LNA's differential RF output and the LO buffer's differential output, both DC-coupled, and delivers a baseband voltage to the channel filter. A shunt-shunt common-mode loop sinks the transconductor's baseband common-mode current at its drains, and a start-up calibration trims the two load resistors against each other, so that the mixer's own second-order distortion stays low enough for the receiver to work without an external SAW filter.

The IP contains the drawn core (transconductor with its loop, switching quad, loads and trim array), the bias cell, the calibration comparator (auto-zeroed preamplifier and StrongARM latch) and the calibration logic in SystemVerilog. The Q channel is not part of it.

## Pins

Levels are from an operating point of the extracted core with the bias cell and static LO (model bench's core deck at commit b21ba50, no mismatch).

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | supply and ground |
| RFP, RFN | in | DC at VBGM | RF input, driven differentially from 50 ohm per side; the driving stage holds its common mode at VBGM |
| VBGM | out | 0.548 V (tt), 0.586 V (ss_cold), 0.528 V (ff_hot) | RF common-mode level for the driving stage, from a transconductor replica |
| LOP, LON | in | VBLO +- 0.30 V | LO, a 0.30 V peak trapezoid per side with 40 ps edges from 50 ohm per side; both held at VBLO while PARK is high |
| VBLO | out | 0.685 V (tt), 0.749 V (ss_cold), 0.626 V (ff_hot) | LO common-mode level for the LO buffer |
| BBP, BBN | out | 0.776 V (tt), 0.692 V (ss_cold), 0.859 V (ff_hot) | baseband output; the loop holds the common mode at VREFO, inside the IP |
| T0..T5 | in | logic, 0 or VDD | trim code from the calibration logic |
| CAL, TEST, AZ, STROBE | in | logic | calibration controls from the logic |
| PARK | in | logic | park, from the logic; the LO buffer must hold both outputs at VBLO while it is high |
| CMP | out | logic | comparator decision, 1 when the P load is the larger |

The calibration logic (rtl/calibration.sv) takes clk (20 MHz), rst_n, start and cmp, and drives trim[5:0], test, az, strobe, cal, park and done. Its outputs reach the analog pins through the kit's sg13g2_buf_4 cells in the benches.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| LO | 2.14 GHz, 0.30 V peak per side around VBLO, 40 ps edges (10 to 90 %), 50 ohm per side |
| RF source | 50 ohm per side at VBGM |
| Calibration clock | 20 MHz |

The three corners of sign-off are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).

## Results

RESULTS

## Calibration sequence

At start the logic raises CAL and PARK. The LO holds all four switch gates at VBLO, so the switches are off and the loads carry only the test current, and the preamplifier auto-zeroes. Each of the six bits from the MSB then takes 8 cycles of the 20 MHz clock: the trial code is applied and AZ held for 4 cycles (8 for the MSB, while the preamplifier's reference settles), then AZ falls and TEST turns the two 100 uA legs on, and STROBE fires the latch in the fourth cycle. CMP high means that BBP fell further than BBN, so the P load is the larger and the bit stays set, which adds shunt conductance to the P side. After the LSB, PARK, CAL and TEST fall, and half a trim unit is added on the P side, so that operation sits halfway into the step where the search ended. DONE rises 8 cycles later, once the operating loop has settled (within 2 mV in about 230 ns).

| Edge of the 20 MHz clock | Action |
|---|---|
| 0 | CAL, PARK and AZ rise, code 32 |
| 8 | AZ falls, TEST rises |
| 11 | STROBE rises |
| 12 | MSB decided, TEST and STROBE fall, AZ rises with the next trial code |
| 12 + 8k | bit 5 - k decided, k = 1 to 5 |
| 52 | LSB decided, CAL, PARK and TEST fall |
| 60 | DONE rises |

The whole calibration takes 60 cycles (3 us) against the specification's 64. doc/calibration.md describes the logic in full.

## Curves

PLOTS
