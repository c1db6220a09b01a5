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
| Baseband load | capacitive, 0.5 pF per side as in the benches, no resistive load (output resistance R0 = 2.4 kohm per side) |
| Calibration clock | 20 MHz |

The three corners of sign-off are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).

## IIP2

| IIP2 after calibration, tt | Figure | Source |
|---|---|---|
| Transistors, without mismatch | 72.28 dBm, a lower bound (product within 10 dB of the floor) | extracted core, two-tone bench after the logic's search, sign-off run of commit aa87e89 (the first drawn core read 41.65 dBm) |
| Transistors, mismatch samples 1 and 2 | 48.52 dBm (a lower bound), 35.84 dBm (missed) | the same run |
| Transistors, tones at the transmitter's frequency (190 MHz below the LO) | 33.47 dBm | first drawn core, extracted, commit ac3aac5 |
| Transistors, schematic core, without mismatch and over 8 samples | 72.55 dBm, 30.61 to 55.86 dBm (missed) | schematic core before the loop's compensation change, `signoff sim signoff/huenull.toml two_tone --corner tt --samples 8 --schematic`, commit a9cee0c |
| Model, worst sample of each corner | 76.32 (tt), 74.70 (ss_cold), 79.30 (ff_hot) dBm | model, sign-off run of commit aa87e89 |

The specification judges IIP2 on the model, whose row passes. The transistors reach 60 dBm without mismatch but not under mismatch, so the IP does not meet its headline as built. The model holds only the common-mode path (the transconductor's a2 through the loop, times the leftover load imbalance and the switches' DC offsets), and the transistors' product under mismatch comes from a path outside it: the switch pairs' offset makes 5 to 6 uV of product per mV of the output offset that it causes with the LO running, which neither the loop nor the load trim sees. The first drawn core's unequal couplings between the baseband and the loop's nodes made most of its product without mismatch, and the core is now drawn about one axis (doc/layout.md). The runs, the three attempts on the plain blocks and the architecture change that the mechanism calls for are in doc/two_tone.md.

## Results

Every figure below comes from `signoff run signoff/huenull.toml` and `signoff run signoff/mixer_core.toml` of commit aa87e89, on the present core, in a fresh clone (SIGNOFF OPEN for huenull, with output_conductance and iip2_transistors_mismatch missed and on the pending list, and SIGNOFF PASS for mixer_core). "Extracted" means the drawn core's capacitance-only extraction with bias, preamp and latch as schematics with junction areas and estimated wire loads; "model" means the real-number model with its parameters from block simulations of that same netlist at the same corner and sample. Where a row has mismatch samples, the figure is the worst of the corner's 8.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Conversion gain, against the tone at the RF pins | at least 15 dB | 17.56 | 16.42 | 18.26 | extracted |
| Baseband -3 dB bandwidth, static LO | at least 4.5 MHz | 8.06 | 6.55 | 10.00 | extracted |
| Load imbalance after calibration, 8 samples | at most -40 dB | -56.12 | -54.95 | -60.21 | extracted, with the logic |
| Load imbalance before trim, 8 samples | printed | -53.83 | -51.58 | -52.90 | extracted |
| Calibration time, 8 samples | at most 64 cycles | 60 | 60 | 60 | extracted, with the logic |
| Common-mode loop attenuation at 1 MHz | at least 30 dB | 36.89 | 36.33 | 36.48 | extracted, loop broken at the PMOS pair's gates |
| Common-mode loop phase margin | at least 50 deg | 57.31 | 59.10 | 55.35 | extracted, loop broken at the PMOS pair's gates |
| Start-up after a 1 us supply ramp | at most 10 us | 1.30 | 1.71 | 1.35 | extracted |
| Power, comparator idle | at most 5 mW | 4.35 | | | extracted |
| IIP2 after calibration, 8 samples | at least 60 dBm (stretch 70) | 76.32 | 74.70 | 79.30 | model |
| Model gain less transistor gain | within 1 dB | 0.28 | 0.35 | 0.20 | model and extracted |
| Input-referred noise, 10 kHz to 1.92 MHz (stretch) | at most 8 nV/rtHz | 32.3 | 31.2 | 34.0 | extracted, .noise estimate |
| Calibration logic bench, reset test | 0 failures, 0 unknowns | 0, 0 | | | Icarus, around the model |
| Routed logic: violations, setup and hold slack (slow and fast, 5 % derate) | 0, at least 0 ns | 0, 38.29 ns, 0.122 ns | | | stock OpenROAD flow, routed |
| Area of mixer_core | printed | 144,038 um2 | | | layout |

The loop's phase margin and attenuation also hold at both supply ends and both temperature ends of each corner's process and passives: 54.34 deg and 32.83 dB at worst (project rows cmfb_phase_margin_range and cmfb_attenuation_range, same run).

IIP2 is judged on the model, as the specification sets it; the transistors read far lower (section IIP2 above).

The noise figure misses the stretch goal by a factor of four and gates nothing; the PMOS pair's flicker noise leads (doc/notes/core.md). IIP2 over 100 seeds at tt and ss_cold is in doc/seeds.md, and the model's parameters and checks in doc/model.md.

The IIP2 model's parameters at the three corners (same run, range over the 8 samples):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| G, in-phase conversion gain (dB) | 17.46 to 18.10 | 16.12 to 17.19 | 18.27 to 18.66 |
| A_L, \|1 + T\| at 1 MHz (dB) | 37.32 to 37.91 | 36.80 to 37.74 | 37.35 to 37.79 |
| a2, seen through the loop (mA/V2) | 95.1 to 121.7 | 80.6 to 105.8 | 97.9 to 123.0 |
| a2, the transconductor's own (mA/V2) | 41.7 to 42.4 | 46.0 to 47.7 | 34.0 to 34.8 |
| eps + L at the final code (%) | -0.140 to 0.496 | -0.109 to 0.494 | -0.161 to 0.454 |
| Final code | 29 to 34 | 28 to 34 | 29 to 34 |

## Calibration sequence

At start the logic raises CAL and PARK. The LO holds all four switch gates at VBLO, so the switches are off and the loads carry only the test current, and the preamplifier auto-zeroes. Each of the six bits from the MSB then takes 8 cycles of the 20 MHz clock: the trial code is applied and AZ held for 4 cycles (8 for the MSB, while the preamplifier's reference settles), then AZ falls and TEST turns the two 100 uA legs on, and STROBE fires the latch in the fourth cycle. CMP high means that BBP fell further than BBN, so the P load is the larger and the bit stays set, which adds shunt conductance to the P side. After the LSB, PARK, CAL and TEST fall, and half a trim unit is added on the P side, so that operation sits halfway into the step where the search ended. DONE rises 8 cycles later, once the operating loop has settled (within 2 mV in 260 to 282 ns over the three corners, row park_settle, same run).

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

The plots are drawn by `make plots LABEL="sign-off run of aa87e89"` (doc/scripts/plots.tcl with gnuplot, RUN set to that run's folder) from the values and run folders of the sign-off run of commit aa87e89, and each names it in its title. The layout picture is drawn by doc/scripts/render_layout.py from the GDS that sign-off wrote (doc/layout.md).

Conversion gain over the corners (extracted):

![conversion gain](plots/gain.png)

Baseband response with static LO, normalised (extracted):

![baseband response](plots/baseband.png)

Common-mode loop gain and phase with static LO (extracted, loop broken at the PMOS pair's gates):

![loop gain](plots/loop.png)

Load imbalance before and after calibration over the mismatch samples (extracted, with the logic):

![load imbalance](plots/imbalance.png)

IIP2 after calibration over the mismatch samples (model):

![IIP2](plots/iip2.png)

The drawn core, mixer_core:

![mixer_core](mixer_core.png)
