# mixer_core layout

The drawn core holds the transconductor, the common-mode error amplifier, the switching quad, the load and the trim array. One Magic script, `layout/mixer_core.tcl`, places the kit's generated devices and paints every wire as a straight rectangle. `make -C layout` runs it and leaves the cells in `build/layout/` (mixer_core.mag, one .mag for each part and one for each generated device). Nothing under `build/` is committed.

Every part is drawn at its final place and instanced in mixer_core without a transform, so all cells share one coordinate system and the top cell only adds the wiring between parts. The sizes of each part sit in a few `set` lines at the head of its section, so a schematic change is a one-line edit there (for example `CM_TOS`, the number of operating-tail units, or `CAP_W`, the side of a load cap).

LVS compares the layout with `layout/mixer_core.spice`, which is the main tree's `cells/mixer_core.spice` without its estimated wire loads. Those are ideal capacitors, which signoff's LVS refuses, and the extracted netlist now carries the real wiring.

## Floorplan

The parts are stacked from the bottom up, each as rows of devices starting at x = 52 um. The margin to their left holds one vertical Metal4 column for each net that runs between rows, and each row carries horizontal Metal3 tracks over its devices that end at their own column. A via3 is placed only where a track meets the column of its own net. LO lines (the quad's vertical columns and horizontal gate tracks) and RF lines (the transconductor's horizontal gate tracks) therefore cross other nets only at right angles and on other layers.

| Part | y (um) | Contents, from the bottom |
|---|---|---|
| trim_array | -95 to -12 | inverters (PMOS over NMOS), bit switches, 98 shunt units of 0.5/37.53 |
| switch_quad | 7 to 22 | the switch pair on SP, the one on SN |
| transconductor | 28 to 56 | NMOS pair, PMOS pair, degeneration resistors |
| cmfb_amp | 62 to 297 | park pair, park-source switches, park sources, reference device, load-sense pair, tails, tail switches, PARK inverter, mirror load, zero-resistor switch, zero resistor, then the 115 um divider units; its MIM caps stand left of the columns (x from -33) |
| load | 303 to 409 | top segments, lower segments, 16 MIM units of 28.8 um |

SP and SN have the columns nearest the devices. Over the pair rows and the amplifier's SP/SN rows they run as 0.3 um Metal5 above stacked vias, clear of the Metal3 tracks beside them. The load's MIM units share one Metal5 bottom-plate sheet tied to VSS, and their top plates are joined by a TopMetal1 strap down each column of units and a TopMetal2 bus above (BBP) or below (BBN) the array. The amplifier's caps are tied by a Metal5 strap (bottom plate) and a TopMetal1 strap (top plate) to the columns of their nets.

Each guard ring is tied to its bulk through via stacks where two rings meet, under a Metal3 bulk track along the row. The port labels (every port of mixer_core, and SP, SN, PG) sit on the nets' Metal4 columns in the top cell.

## Matching

Matched devices are split into units of two or four fingers and placed in one row as ABBA ABBA, so both sides share a centroid, with a shorted dummy at each end. The inner diffusion of every unit is the drain (SP, SN, SENSE or PG), which keeps their junction capacitance low.

| Devices | Schematic | Drawn |
|---|---|---|
| transconductor NMOS pair | 72/0.2, ng 24 a side | 6 units of 4 fingers of 3 um a side |
| transconductor PMOS pair | 96/0.35, ng 16 a side | 4 units of 4 fingers of 6 um a side |
| degeneration rppd | 12/4.2 a side | 4 parallel units of 3/4.2 a side, ABBA |
| switch pairs (on SP, on SN) | 16/0.13, ng 4 each | 2 units of 2 fingers of 4 um each |
| park pair (SP, SN) | 20/0.5, ng 4 a side | 2 units of 2 fingers of 5 um a side |
| load-sense pair | 60/0.5, ng 12 a side | 3 units of 4 fingers of 5 um a side |
| park sources | 50/1, ng 10 a side | 5 units of 2 fingers of 5 um a side |
| mirror load | 12/1.5, ng 4 a side | 2 units of 2 fingers of 3 um a side |
| bias mirror and tails | 2/1, ng 1 each | 2 fingers of 1 um each; the diode in the middle of the 16 operating tails |
| load segments | 4/5.9 and 4/23.8 a side | 2 parallel units of half width a side, P N N P in each row |
| load caps | 8 units of 28.8 um a side | columns P N N P P N N P, two units high |
| trim bit switches | 2^k fingers of 12 um | one device a bit; bit 0 and the half step as 2 fingers of 6 um |

LVS compares W and L after parallel devices are merged, so the drawn finger counts pass. Where they differ from the schematic's `ng` (the 2/1 devices, bit 0 and the half step, XSP as one finger of 4 um) the schematic's junction areas are a little off.

## Sign-off

`make -C layout && signoff run signoff/mixer_core.toml` ends in SIGNOFF OPEN. DRC (the kit's KLayout deck) finds no error, LVS matches, and the planted fault (`tests/faults/layout_finger_open.patch`, one drain stripe of the transconductor's NMOS pair left open) fails LVS as it should. The only open row is sp_cap. `signoff extract signoff/mixer_core.toml mixer_core` redoes the extraction and match in seconds.

| Figure | Value |
|---|---|
| Bounding box | 164,878 um2 (327 x 505 um) |
| Extracted wiring capacitance, all nets | 3381 fF |
| SP wiring | 56 fF: 17 fF to VSS (mostly drain stripes beside source stripes in the NMOS pair), 8 fF to the degeneration node SDP, 5 fF each to SN and VDD |

The sp_cap bench (`benches/sp_cap.sp`) holds every port at the whole circuit's DC levels, lets a free copy of the core settle SP, SN, PG and the baseband nodes, holds a second copy there and drives SP (then SN) with 1 V of AC at 100 MHz. The capacitance is the imaginary part of the current divided by the angular frequency.

| Corner | SP, extracted (fF) | SN, extracted (fF) | Devices alone (fF) |
|---|---|---|---|
| tt | 209.8 | 209.2 | 160.6 |
| ss_cold | 209.0 | 208.3 | 157.7 |
| ff_hot | 215.1 | 214.5 | 167.9 |

With the park pair at 20/0.5 the devices alone take the whole 160 fF budget at tt (145.5 fF with the earlier 10/0.5 pair), before the schematic's own 15 fF wire estimate (CWSP). The drawn wiring adds about 50 fF, so the row stays open until the budget, the device sizes or the floorplan change. The first version added 167 fF, because every track ran 40 um through the margin, and `doc/notes/layout.md` gives the steps that brought it down.

## Rendering

`doc/mixer_core.png` is drawn from the GDS that `signoff run` wrote, by `$PYTHON_EXE doc/scripts/render_layout.py`, with the kit's layer colours and only the device and metal layers shown.

![mixer_core](mixer_core.png)
