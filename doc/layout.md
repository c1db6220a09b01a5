# mixer_core layout

The drawn core holds the transconductor, the common-mode error amplifier, the switching quad, the load and the trim array. One Magic script, `layout/mixer_core.tcl`, places the kit's generated devices and paints every wire as a straight rectangle. `make -C layout` runs it and leaves the cells in `build/layout/` (mixer_core.mag, one .mag for each part and one for each generated device). Nothing under `build/` is committed.

Every part is drawn at its final place and instanced in mixer_core without a transform, so all cells share one coordinate system and the top cell only adds the wiring between parts. The sizes of each part sit in a few `set` lines at the head of its section, so that a schematic change is a one-line edit there.

## Floorplan

The parts are stacked from the bottom up, each as rows of devices. Every row starts at x = 34 um. The margin to its left holds one vertical Metal4 column for each net that runs between rows, and each row carries horizontal Metal3 tracks over its devices that end at their own column. A via3 is placed only where a track meets the column of its own net, so LO lines (vertical columns, horizontal gate tracks in the quad) and RF lines (horizontal gate tracks in the transconductor) cross other nets only at right angles and on different layers.

| Part | y (um) | Rows |
|---|---|---|
| trim_array | -95 to -12 | inverters (PMOS over NMOS), bit switches, 98 shunt units of 0.5/37.53 |
| switch_quad | 7 to 22 | one row a switch pair |
| transconductor | 28 to 56 | NMOS pair, PMOS pair, degeneration resistors |
| cmfb_amp | 60 to 100 | input pair, reference device, bias mirror and tail, mirror load, zero resistor; the 21.6 um MIM to the right |
| load | 110 to 216 | top segments, lower segments, then 16 MIM units of 28.8 um |

SP and SN have the columns next to the devices, and over the pair rows they run on 0.3 um Metal5 above stacked vias, clear of the Metal3 tracks beside them. The MIM units' bottom plates share one Metal5 sheet tied to VSS. Their top plates are joined by a TopMetal1 strap down each column of units and by a TopMetal2 bus above (BBP) or below (BBN) the array.

Each guard ring is tied to its bulk through via stacks where two rings meet, under a Metal3 bulk track along the row. The port labels (every port of mixer_core, and SP, SN, PG) sit on the nets' Metal4 columns in the top cell.

## Matching

Matched devices are split into units of two or four fingers and placed in one row in the order ABBA ABBA, so that both sides share one centroid, with a shorted dummy at each end. The inner diffusion of every unit is the drain (SP, SN or SENSE), which keeps their junction capacitance low.

| Devices | Schematic | Drawn |
|---|---|---|
| transconductor NMOS pair | 72/0.2, ng 24 a side | 6 units of 4 fingers of 3 um a side |
| transconductor PMOS pair | 96/0.35, ng 16 a side | 4 units of 4 fingers of 6 um a side |
| degeneration rppd | 12/4.2 a side | 4 parallel units of 3/4.2 a side, ABBA |
| switch pairs (on SP, on SN) | 16/0.13, ng 4 each | 2 units of 2 fingers of 4 um each |
| error amplifier input pair | 10/0.5, ng 2 a side | 2 units of 2 fingers of 2.5 um a side |
| reference device, bias mirror, tails, mirror load | 40/1 ng 8, 2/1 ng 1 | 4 units of 2 fingers of 5 um; 2 fingers of 1 um each, the diode in the middle of the tails |
| load segments | 4/5.9 and 4/23.8 a side | 2 parallel units of half width a side, P N N P in each row |
| load caps | 8 units of 28.8 um a side | columns P N N P P N N P, two units high |
| trim bit switches | 2^k fingers of 12 um (bit 0 and the half step: 12/0.13 ng 1) | one device a bit; bit 0 and the half step as 2 fingers of 6 um |

LVS compares W and L after parallel devices are merged, so the drawn finger counts pass. Where they differ from the schematic's `ng` (the 2/1 devices, the input pair, bit 0 and the half step) the schematic's junction areas are a little off.

## Sign-off

`make -C layout && signoff run signoff/mixer_core.toml` ends in SIGNOFF OPEN. DRC (the kit's KLayout deck) finds no error, LVS matches, and the planted fault (`tests/faults/layout_finger_open.patch`, one drain stripe of the transconductor's NMOS pair left open) fails LVS as it should. The only open row is sp_cap. `signoff extract signoff/mixer_core.toml mixer_core` redoes the extraction and match in seconds.

| Figure | Value |
|---|---|
| Bounding box | 85,695 um2 (275 x 312 um) |
| Extracted wiring capacitance, all nets | 2356 fF |
| SP wiring | 50 fF, most to VSS (15 fF, the drain stripes beside the source stripes), to the degeneration node SDP (8 fF) and to SN (4 fF) |

The sp_cap bench (`benches/sp_cap.sp`) holds every port at the whole circuit's DC levels, lets a free copy of the core settle SP, SN, PG and the baseband nodes, holds a second copy there and drives SP (then SN) with 1 V of AC at 100 MHz. The capacitance is the imaginary part of the current over the angular frequency.

| Corner | SP, extracted (fF) | SN, extracted (fF) | Schematic alone (fF) |
|---|---|---|---|
| tt | 203.7 | 202.5 | 160.6 |
| ss_cold | 203.4 | 202.2 | 158.6 |
| ff_hot | 207.1 | 205.9 | 165.7 |

The budget of 160 fF is already taken by the devices themselves once the PMOS pair grew to 96/0.35, so the row stays open until the budget or the devices change. The drawn wiring adds about 45 fF. The first version added 167 fF, because every track ran 40 um through the margin, and the notes in `doc/notes/layout.md` give the steps that brought it down.

## Rendering

`doc/mixer_core.png` is drawn from the GDS that `signoff run` wrote, by `$PYTHON_EXE doc/scripts/render_layout.py`, with the kit's layer colours and only the device and metal layers shown.

![mixer_core](mixer_core.png)
