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

## IIP2

| IIP2 after calibration, tt | Figure | Source |
|---|---|---|
| Transistors, without mismatch | 72.50 dBm | extracted redrawn core, two-tone bench after the logic's search, CI run of commit b6ea947 (the first drawn core read 41.65 dBm) |
| Transistors, mismatch samples 1 and 2 | 28.88, 29.44 dBm (missed) | the same run |
| Transistors, tones at the transmitter's frequency (190 MHz below the LO) | 33.47 dBm | extracted core, commit ac3aac5 |
| Transistors, schematic core, without mismatch and over 8 samples | 72.55 dBm, 30.61 to 55.86 dBm (missed) | schematic core, `signoff sim signoff/huenull.toml two_tone --corner tt --samples 8 --schematic`, commit a9cee0c |
| Model, worst sample of each corner | 80.19 (tt), 79.58 (ss_cold), 83.04 (ff_hot) dBm | model, CI run of commit 34704da |

The specification judges IIP2 on the model, whose row passes. The transistors do not reach 60 dBm, and the IP does not meet its headline as built. The model holds only the common-mode path (the transconductor's a2 through the loop, times the leftover load imbalance and the switches' DC offsets), and the transistors' product comes from two paths outside it. Without mismatch the drawn core's unequal couplings between the baseband and the loop's nodes make nearly all of it. Under mismatch the switch pairs' offset makes 5 to 6 uV of product per mV of the output offset that it causes with the LO running, which neither the loop nor the load trim sees. The runs, the three attempts on the plain blocks and the architecture change that the mechanism calls for are in doc/two_tone.md.

## Results

Every figure below comes from `bash .ci/run` of commit 34704da in a fresh clone (SIGNOFF OPEN, with output_conductance and the two IIP2 rows on transistors missed and on the pending list). Apart from those two rows and the imbalance before trim, whose measure now takes the window's mean off first, they equal the sign-off run of commit b39c93b that made the plots below, within 0.01 dB. "Extracted" means the drawn core's capacitance-only extraction with bias, preamp and latch as schematics with junction areas and estimated wire loads; "model" means the real-number model with its parameters from block simulations of that same netlist at the same corner and sample. Where a row has mismatch samples, the figure is the worst of the corner's 8.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Conversion gain | at least 15 dB | 16.89 | 15.62 | 17.73 | extracted |
| Baseband -3 dB bandwidth, static LO | at least 4.5 MHz | 7.97 | 6.49 | 9.87 | extracted |
| Load imbalance after calibration, 8 samples | at most -40 dB | -58.98 | -54.76 | -59.01 | extracted, with the logic |
| Load imbalance before trim, 8 samples | printed | -50.79 | -52.22 | -50.45 | extracted |
| Calibration time, 8 samples | at most 64 cycles | 60 | 60 | 60 | extracted, with the logic |
| Common-mode loop attenuation at 1 MHz | at least 30 dB | 36.88 | 36.32 | 36.48 | extracted, loop broken at the PMOS pair's gates, sign-off run of commit 0ca7e44 |
| Common-mode loop phase margin | at least 50 deg | 57.23 | 59.01 | 55.27 | extracted, loop broken at the PMOS pair's gates, sign-off run of commit 0ca7e44 |
| Start-up after a 1 us supply ramp | at most 10 us | 1.30 | 1.71 | 1.35 | extracted |
| Power, comparator idle | at most 5 mW | 4.28 | | | extracted |
| IIP2 after calibration, 8 samples | at least 60 dBm (stretch 70) | 80.19 | 79.58 | 83.04 | model |
| Model gain less transistor gain | within 1 dB | 0.30 | 0.36 | 0.22 | model and extracted |
| Input-referred noise, 10 kHz to 1.92 MHz (stretch) | at most 8 nV/rtHz | 34.9 | 34.3 | 36.2 | extracted, .noise estimate |
| Calibration logic bench, reset test | 0 failures, 0 unknowns | 0, 0 | | | Icarus, around the model |
| Routed logic: violations, setup and hold slack (slow and fast, 5 % derate) | 0, at least 0 ns | 0, 38.29 ns, 0.122 ns | | | stock OpenROAD flow, routed |
| Area of mixer_core | printed | 138,489 um2 | | | layout |

IIP2 is judged on the model, as the specification sets it; the transistors read far lower (section IIP2 above).

The noise figure misses the stretch goal by a factor of four and gates nothing; the PMOS pair's flicker noise leads (doc/notes/core.md). IIP2 over 100 seeds at tt and ss_cold is in doc/seeds.md, and the model's parameters and checks in doc/model.md.

The IIP2 model's parameters at the three corners (same run, range over the 8 samples):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| G, in-phase conversion gain (dB) | 16.18 to 17.62 | 14.42 to 16.63 | 17.31 to 18.21 |
| A_L, \|1 + T\| at 1 MHz (dB) | 38.23 to 38.75 | 37.55 to 38.68 | 38.26 to 38.52 |
| a2, seen through the loop (mA/V2) | 93.1 to 124.2 | 76.0 to 109.6 | 98.6 to 122.9 |
| a2, the transconductor's own (mA/V2) | 41.1 to 42.9 | 45.1 to 48.4 | 33.9 to 35.0 |
| eps + L at the final code (%) | -0.327 to 0.335 | -0.280 to 0.296 | -0.328 to 0.290 |
| Final code | 28 to 34 | 29 to 33 | 28 to 34 |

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

The plots are drawn by `make plots` (doc/scripts/plots.tcl with gnuplot) from the values and run folders of one sign-off run, and each names it in its title: the loop plot the run of commit 0ca7e44 (`make plots RUN=... PLOTS=loop LABEL="sign-off run of 0ca7e44"`), the others the run of b39c93b. The layout picture is drawn by doc/scripts/render_layout.py from the GDS that sign-off wrote (doc/layout.md).

Conversion gain over the corners (extracted):

![conversion gain](plots/gain.png)

Baseband response with static LO, normalised (extracted):

![baseband response](plots/baseband.png)

Common-mode loop gain and phase with static LO (extracted, loop broken at the PMOS pair's gates, sign-off run of commit 0ca7e44):

![loop gain](plots/loop.png)

Load imbalance before and after calibration over the mismatch samples (extracted, with the logic):

![load imbalance](plots/imbalance.png)

IIP2 after calibration over the mismatch samples (model):

![IIP2](plots/iip2.png)

The drawn core, mixer_core:

![mixer_core](mixer_core.png)
