# Huenull

Huenull is the I-channel downconverter of a zero-IF cellular FDD receiver on IHP SG13G2. It is a 2.14 GHz active mixer built from sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C, whose IIP2 is to reach 60 dBm after a start-up calibration, so that transmitter leakage needs no external SAW filter.

A pseudo-differential common-source transconductor drives a double-balanced NMOS quad into rppd and cap_cmim loads. Its common-mode current is returned by shunt-shunt feedback: a PMOS pair at the transconductor drains, driven by a single-stage error amplifier, sinks the baseband common-mode products before they reach the switches, and carries about 85 % of the DC current so that the loads drop little. In operation the amplifier senses the load nodes' common mode, through matched rppd dividers, against VREFO, a replica of the load drop; at park (PARK high) its tail is steered to a second pair that holds the SP/SN common mode at VREFS while the switches are off. At start-up a successive-approximation search in SystemVerilog trims the P load against the N load with a six-bit rppd array, sensing the step that two matched 100 uA test currents make through an auto-zeroed preamplifier and a StrongARM latch, with half a trim unit added on the P side once CAL falls, so that operation sits halfway into the step where the search ended, at every code.

```
            VDD --+--------------+--------------+---------------+
                  | load (R0||CL)| trim_array   | bias: test    |
                  |              | (P side)     | legs 2x100 uA |
 BBP/BBN  <-------+-- switch_quad +-------------+---------------+
  (to preamp)          |   |   LOP/LON (DC-coupled around VBLO)
                       SP  SN  <-- PMOS pair (gate PG) <-- cmfb_amp <-- VREFO, VREFS, PARK
                       |   |         senses BBP/BBN (SP/SN at park)
                    transconductor (pseudo-differential CS NMOS) <-- RFP/RFN (DC-coupled at VBGM)

 BBP/BBN --> preamp (auto-zeroed) --> latch (StrongARM) --> CMP --> calibration (SAR)
 calibration --> TRIM[5:0], TEST, AZ, STROBE, CAL, PARK (to the LO and cmfb_amp)
```

The transconductor with its loop, the quad, the load and the trim array are drawn as one core, mixer_core, by a Magic script from the kit's device generators (doc/layout.md, picture in doc/mixer_core.png), and every whole-circuit bench simulates its extracted netlist. IIP2 comes from a real-number SystemVerilog model whose parameters are block simulations of the extracted core and the comparator at each corner and mismatch sample, with the calibration logic run against it in Icarus (doc/model.md). The datasheet is doc/datasheet.md.

## Results

IIP2, the specification's headline, is met on transistors without mismatch and missed under mismatch. The two-tone bench runs the whole circuit with the extracted core through the logic's own search and then takes two 10 mV tones 100 and 102 MHz above the LO. At tt it reads at least 72.28 dBm without mismatch (row iip2_transistors), and at least 48.52 and 35.84 dBm on mismatch samples 1 and 2 (iip2_transistors_mismatch, pending), against 60 dBm. The two figures with "at least" are lower bounds, because their products (0.34 and 1.32 uV) lie within 10 dB of the floor at 4 MHz. A mismatch sample draws per device in netlist order, so a layout that orders the devices differently draws other samples: the core before the loop's compensation change read 33.05 and 55.10 dBm there (CI run of commit b6ea947). The core is drawn about one axis of mirror symmetry (doc/layout.md): the first drawn core, whose unequal couplings between the baseband and the loop's PG and XR made 12.8 uV of product, read 41.65 dBm in the same bench (doc/notes/layout.md finds the two couplings). Without mismatch at ss_cold and ff_hot the redrawn core read 57.33 dBm, a lower bound because the product is within 10 dB of its floor, and 78.36 dBm (commit 9b780d6, before the loop's compensation change, outside CI). Under mismatch the switch pairs' offset makes 5 to 6 uV of product per mV of the output offset that it causes with the LO running, which neither the loop nor the load trim sees; three attempts on the plain blocks did not remove it, and the architecture change that it calls for is named in doc/two_tone.md and signoff/pending, not built. The model, on which the specification's iip2 row is judged, reads 74.70 dBm at its worst corner and sample and passes; it has no term for the switching stage's own product (model_direct_term in signoff/pending).

Every figure in the tables below comes from `signoff run signoff/huenull.toml` and `signoff run signoff/mixer_core.toml` of commit aa87e89 in a fresh clone, with a copy of the shared documents beside it: SIGNOFF OPEN for huenull, 40 of 42 rows met, with output_conductance and iip2_transistors_mismatch missed and on the pending list, the three planted faults caught, and SIGNOFF PASS for mixer_core. mixer_core is simulated as its extracted layout (the project's own capacitance-only extraction, parallel fingers merged) and bias, preamp and latch as schematics with junction areas and estimated wire loads. The op bench builds the core from its parts' schematics, because it probes devices by name; the extraction adds only capacitance, so its DC state is the same. The cmfb bench reads the loop gain on the extracted core at a break at the PMOS pair's gates (doc/simulation.md). Worst values are over the corner's 8 mismatch samples where a row has samples. The specification's limits are locked in signoff/huenull.limits.toml.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Conversion gain (function_tt, conv_gain) | at least 15 dB | 17.56 | 16.42 | 18.26 | extracted core |
| Baseband -3 dB bandwidth | at least 4.5 MHz | 8.06 | 6.55 | 10.00 | extracted core |
| Load imbalance after calibration, parked, 8 samples (worst) | at most -40 dB | -56.12 | -54.95 | -60.21 | extracted core with the logic |
| Load imbalance before trim, parked, 8 samples (worst, printed) | printed | -53.83 | -51.58 | -52.90 | extracted core |
| Calibration cycles, 8 samples | at most 64 | 60 | 60 | 60 | extracted core with the logic |
| Loop attenuation at 1 MHz, worse of static LO and park | at least 30 dB | 36.89 | 36.33 | 36.48 | extracted core, loop broken at the PMOS pair's gates |
| Loop phase margin, worse of static LO and park | at least 50 deg | 57.31 | 59.10 | 55.35 | extracted core, loop broken at the PMOS pair's gates |
| Start-up after a 1 us supply ramp | at most 10 us | 1.30 | 1.71 | 1.35 | extracted core |
| Power, comparator idle | at most 5 mW | 4.35 | | | extracted core |
| Input-referred noise, 10 kHz to 1.92 MHz (stretch) | at most 8 nV/rtHz | 32.3 | 31.2 | 34.0 | extracted core, .noise estimate |
| IIP2 after calibration, 8 samples (worst; stretch 70 dBm) | at least 60 dBm | 76.32 | 74.70 | 79.30 | model, parameters from the extracted core |
| IIP2 on transistors after the logic's search, without mismatch and over 2 samples (project rows iip2_transistors and iip2_transistors_mismatch) | at least 60 dBm | 72.28 (a lower bound), 35.84 (missed under mismatch) | | | extracted core with the logic |
| Model's gain less the transistors' | within 1 dB | 0.28 | 0.35 | 0.20 | model against the extracted core |
| Calibration logic bench around the model, reset test | 0 failures, 0 unknowns | 0, 0 | | | Icarus |
| Routed logic: violations, setup slack, hold slack (slow and fast, 5 % derate) | 0, at least 0 ns | 0, 38.29, 0.122 | | | stock OpenROAD flow |
| Area of mixer_core (stretch) | printed | 144,038 um2 | | | layout |

The project's own rows, from the same run:

| Row | Bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Loop phase margin at the four supply and temperature ends of the corner's process and passives (worst) | at least 50 deg | 56.08 | 57.60 | 54.34 |
| Loop attenuation at 1 MHz at the same four ends (worst) | at least 30 dB | 33.90 | 32.83 | 34.59 |
| PMOS pair's share of the transconductor current, worst of static LO, running LO and park | at least 60 % | 85.4 | 77.7 | 90.9 |
| On switch VDS above VDSAT, worse of static and running LO | at least 150 mV | 209.0 | 162.5 | 253.6 |
| Output conductance g_SP at SP | at most 1.5 mS | 1.10 | 0.78 | 1.56 (open) |
| IM2 at the loads over a2 / \|1 + T\| at 10 MHz, 50 mV tones (loop bypass) | at most 2.0 | 1.55 | 1.26 | 1.82 |
| Loop attenuation under mismatch, 8 samples | at least 30 dB | 36.38 | 35.47 | 36.02 |
| Load common mode within 2 mV after PARK falls | at most 300 ns | 282 | 282 | 260 |
| Trim step at code 32 | 0.1 to 0.35 % | 0.1218 | 0.1217 | 0.1215 |
| Test legs' mismatch, 8 samples | within 0.12 % | -0.083 to 0.033 | -0.082 to 0.039 | -0.085 to 0.029 |
| Comparator offset, 8 samples | within 0.3 mV | -0.06 to 0.11 | -0.09 to 0.11 | -0.06 to 0.11 |
| Bias cell current | at most 150 uA | 147.0 | | |

The rectification bench also prints, at tt, the transconductor's own a2 with its drains held at their closed-loop level (41.7 mA/V2), the a2 that the loads see with two 50 mV tones and the LO running (6.7 mA/V2), and |1 + T| at 10 MHz (19.7 dB). The model reads the loads' a2 at small signal (10 mV tones, 25 MHz) and refers it to the drains, 95 to 122 mA/V2 at tt against the transconductor's own 41.7 to 42.4 (doc/model.md). The three planted faults of the whole circuit are caught: the error amplifier's inputs swapped (cmfb_attenuation), the PMOS pair's gates on VREFO in place of PG (cmfb_attenuation, 0 dB at tt, which opens the loop; it also takes the model's IIP2 to 18.2 to 30.7 dBm over all 24 samples, as the CI run of f2e4392 showed when the fault was aimed at iip2), and the comparator's decision inverted in the search (logic_bench). `signoff run signoff/mixer_core.toml` passes DRC and LVS of the drawn core, catches the planted open finger, and reads 146.52 to 147.09 fF on SP and SN (row sp_cap, at most 160 fF) and 0.1195 fF on both pair_symmetry rows (at most 0.2 fF). The corner crossings are in doc/crossings.md (fourth run), the simulation steps and bench times in doc/simulation.md.

The iip2 row is judged on the model, as the specification sets it, and passes; the transistors do not confirm it (first paragraph of this section).

Rows that are not met, and parts of the specification that are not built yet, are listed in signoff/pending with their reasons.

## Set-up and use

The project needs the sign-off command `signoff`, installed on the machine, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows stand in signoff/pending, it ends with SIGNOFF OPEN.

On a fresh machine these two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make main` | builds the logic and the drawn core, and runs the whole circuit at typical without mismatch: the calibration bench and the two-tone bench after the logic's search, side by side on two cores (about 10 minutes), showing their progress and then the conversion gain, the load imbalance and IIP2 on transistors; it exits non-zero if a row that it runs misses |
| `make test` | the tests: known-answer tests of the benches' measurements, the logic benches, then `signoff run` on every configuration in signoff/ (the whole circuit, and the drawn core's DRC, LVS and extraction) |

`bash .ci/run` installs what is missing (Debian packages tcl, iverilog, make, patch, ngspice, yosys, magic), calls `make test` and prints its CPU time, also in CPU-minutes (doc/simulation.md gives the budget). To run one bench at one corner while designing, use `signoff sim signoff/huenull.toml BENCH --corner tt`. These make targets run outside CI, and each records its results in doc/:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench once at the corner crossings (doc/crossings.md) |
| `make seeds` | the model bench over 100 mismatch seeds at tt and ss_cold, with IIP2's yield (doc/seeds.md) |
| `make flow` | the calibration logic through the stock OpenROAD flow alone, in build/flow on 2 threads (doc/flow.md); sign-off runs it as the flow bench in that bench's own run folder |
| `make -k -j 2 two-tone` | the two-tone bench at typical without mismatch with a 1 MHz product, and with the tones at the transmitter's frequency (doc/two_tone.md) |
| `make plots LABEL=<run>` | the datasheet's plots with gnuplot (installed where missing) from the whole sign-off run in build/signoff/huenull into doc/plots/, with the run's name in each title; the bandwidth and cmfb benches leave the curves it needs (baseband.dat, loop.dat) in their run folders |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: the five parts of the drawn core, mixer_core itself, bias, preamp, latch, and the top, huenull |
| layout/ | the Magic script that draws mixer_core, and the one that extracts its simulation netlist |
| rtl/ | the calibration logic |
| tb/ | its Icarus testbenches and their runner |
| model/ | the real-number model, its block decks (model/decks/) and the model and agreement benches |
| flow/ | the stock OpenROAD flow's configuration, constraints and runner for the calibration logic |
| benches/ | the ngspice benches, with shared drivers and measures in benches/include/, the common-mode loop's break (cmfb.tcl, break.tcl), and the runner of `make main` |
| signoff/ | the sign-off configurations (huenull, mixer_core, and the crossings in signoff/crossings/), the locked limits and the pending list |
| tests/ | known-answer cases of the measures (tests/cases/) and planted faults (tests/faults/) |
| doc/ | the datasheet and its plots (doc/plots/), the model, the design review, the calibration logic, the flow, the layout, the crossings, simulation times, and notes on design failures (doc/notes/) |

## Blocks

| Block | Ports | Contents |
|---|---|---|
| transconductor | VDD VSS RFP RFN SP SN PG | 72/0.2 NMOS pair, 64/0.25 PMOS pair on PG with about 15 ohm of source degeneration |
| cmfb_amp | VDD VSS SP SN BBP BBN VREFS VREFO PG IBIAS PARK | PMOS-input error amplifier with two pairs on one mirror: the load-sense pair (80/0.5, 240 uA, divided load common mode against divided VREFO) and the park pair (8/0.13, 120 uA, SP/SN against VREFS), PARK steering the tail; 4.9 pF and 1.2 kohm on PG, the resistor shorted at park; PARK-enabled 250 uA sources into SP/SN |
| switch_quad | SP SN LOP LON BBP BBN VSS | four 16/0.13 NMOS switches |
| load | VDD TOPP TOPN BBP BBN VSS | R0 = 2.4 kohm (400 ohm top segment, 2160 ohm lower), CL = 7.5 pF per side in six 28.8 um MIM units |
| trim_array | VDD VSS TOPP TOPN T0..T5 CAL | six binary-weighted 19.2 kohm rppd shunts on the P top segment, a fixed 32-unit shunt on the N side, and half a unit on P while CAL is low |
| mixer_core | VDD VSS RFP RFN LOP LON BBP BBN T0..T5 VREFS VREFO IBCM PARK CAL | the five parts above, drawn as one cell |
| bias | VDD VSS CAL TEST BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE | constant-gm and threshold references with start-up, VBGM, VREFS, VREFO and VBLO replicas, test legs whose gate line an amplifier copies from their replica |
| preamp | VDD VSS INP INN OUTP OUTN AZ CAL IBPRE | two auto-zeroed stages: input caps with capacitive dividers on the gates against the test step, a resistor-loaded cascoded NMOS pair whose tail current is held through the step by feedback from its drains, then a resistor-loaded NMOS pair |
| latch | VDD VSS INP INN STROBE CMP | StrongARM latch with SR output |
| huenull | VDD VSS RFP RFN LOP LON BBP BBN VBGM VBLO T0..T5 CAL TEST AZ STROBE PARK CMP | mixer_core, bias, preamp, latch |
| calibration (RTL) | clk rst_n start cmp trim[5:0] test az strobe cal park done | successive-approximation search, DONE 8 cycles after PARK falls, 60 cycles in all |

The RF and LO inputs are DC-coupled. The driving stage holds RFP/RFN at VBGM, and the LO buffer sits on VBLO, swinging 0.30 V peak per side, and holds both outputs at VBLO while PARK is high. The benches model both drivers with 50 ohm per side.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate: a .noise with the LO static, without LO noise folding, divided by the conversion gain from the gain transient.
