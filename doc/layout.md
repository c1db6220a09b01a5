# mixer_core layout

The drawn core holds the transconductor, the common-mode error amplifier, the switching quad, the load and the trim array. One Magic script, `layout/mixer_core.tcl`, places the kit's generated devices and paints every wire as a straight rectangle. `make -C layout` runs it and leaves the cells in `build/layout/` (mixer_core.mag, one .mag for each part and one for each generated device). Nothing under `build/` is committed.

Every part is drawn at its final place and instanced in mixer_core without a transform, so all cells share one coordinate system and the top cell only adds the wiring between parts. The sizes of each part sit in a few `set` lines at the head of its section, so a schematic change is a one-line edit there (for example `CM_TOS`, the number of operating-tail units, or `CAP_W`, the side of a load cap).

LVS compares the layout with `cells/mixer_core.spice` and the five part schematics it instantiates. The schematic carries no wire loads of its own, so every wiring figure below comes from the extracted layout.

## Floorplan

The parts are stacked from the bottom up, each as rows of devices starting at x = 52 um. The margin to their left holds one vertical Metal4 column for each net that runs between rows (Metal5 for SN), and each row carries horizontal Metal3 tracks over its devices that end at their own column. A via3 is placed only where a track meets the column of its own net. LO lines (the quad's vertical columns and horizontal gate tracks) and RF lines (the transconductor's horizontal gate tracks) therefore cross other nets only at right angles and on other layers.

| Part | y (um) | Contents, from the bottom |
|---|---|---|
| trim_array | -95 to -12 | inverters (PMOS over NMOS), bit switches, 98 shunt units of 0.5/37.53 |
| switch_quad | 7 to 22 | the switch pair on SN, the one on SP |
| transconductor | 28 to 56 | NMOS pair, PMOS pair, degeneration resistors |
| cmfb_amp | 62 to 292 | park pair, park-source switches, park sources, reference device, load-sense pair, tails, tail switches, PARK inverter, mirror load, zero-resistor switch, zero resistor, then the 115 um divider units; its MIM caps stand left of the columns (x from -33) |
| load | 298 to 443 | top segments, lower segments, 12 MIM units of 28.8 um |

SP and SN have the columns nearest the devices, with a free slot between them and another between SN and PG. The SP column is Metal4 like the others. The SN column is Metal5, since SN's tracks are Metal5 and cross the SP column above it, and this keeps the two columns on different layers. The quad's pair on SP sits next to the transconductor, which shortens the SP column by one quad row and evens out SP and SN.

Over the pair rows and the amplifier's SP/SN rows, SP and SN run as 0.3 um Metal5 above stacked vias, clear of the Metal3 tracks beside them, and each track stops 0.3 um past its last via instead of at the end of the row. In those rows (the quad, both transconductor pairs and the park-source switches) the tracks over the stripes sit in narrow bands, 0.36 um for SP and SN and 0.25 um apart (`GAP`, with the band heights in `SW_BANDS`, `GM_NBANDS`, `GM_PBANDS` and `CM_SBANDS`). The generator's stripe contacts are cut to the height those bands need (its `diffcov`, 48 % to 77 %), because nearly half of the SP wiring was the drain stripes' Metal1 beside the source stripes and gates. The pads of Metal2 to Metal4 at each via site are widened to the minimum area. The tracks that carry the pair currents keep their earlier width (VSS 0.72 um, SDP and SDN 0.8 um), while BBP, BBN, KP and KN are now 0.36 to 0.4 um.

The load's MIM units share one Metal5 bottom-plate sheet tied to VSS, and their top plates are joined by a TopMetal1 strap down each column of units and a TopMetal2 bus above (BBP) or below (BBN) the array. The amplifier's caps are tied by a Metal5 strap (bottom plate) and a TopMetal1 strap (top plate) to the columns of their nets.

Each guard ring is tied to its bulk through via stacks where two rings meet, under a Metal3 bulk track along the row. The port labels (every port of mixer_core, and SP, SN, PG) sit on the nets' columns in the top cell.

## Matching

Matched devices are split into units of two or four fingers and placed in one row as ABBA ABBA, so both sides share a centroid, with a shorted dummy at each end. The inner diffusion of every unit is the drain (SP, SN, SENSE or PG), which keeps their junction capacitance low.

| Devices | Schematic | Drawn |
|---|---|---|
| transconductor NMOS pair | 72/0.2, ng 24 a side | 6 units of 4 fingers of 3 um a side |
| transconductor PMOS pair | 64/0.25, ng 16 a side | 4 units of 4 fingers of 4 um a side |
| degeneration rppd | 24/0.5 a side | 4 parallel units of 6/0.5 a side, ABBA |
| switch pairs (on SP, on SN) | 16/0.13, ng 4 each | 2 units of 2 fingers of 4 um each |
| park pair (SP, SN) | 8/0.25, ng 4 a side | 2 units of 2 fingers of 2 um a side |
| load-sense pair | 60/0.5, ng 12 a side | 3 units of 4 fingers of 5 um a side |
| park sources | 50/1, ng 10 a side | 5 units of 2 fingers of 5 um a side |
| mirror load | 12/1.5, ng 4 a side | 2 units of 2 fingers of 3 um a side |
| bias mirror and tails | 2/1, ng 1 each | 2 fingers of 1 um each; the diode in the middle of the 16 operating tails |
| load segments | 4/5.9 and 4/33 a side | 2 parallel units of half width a side, P N N P in each row |
| load caps | 6 units of 28.8 um a side | columns P N N P, three units high |
| trim bit switches | 2^k fingers of 12 um | one device a bit; bit 0 and the half step as 2 fingers of 6 um |

The park pair's reference device (32/0.5) is four units of two fingers of 4 um, and the compensation is three MIM units of 28.8 um with a 1/6 rppd.

LVS compares W and L after parallel devices are merged, so the drawn finger counts pass. Where they differ from the schematic's `ng` (the 2/1 devices, bit 0 and the half step, XSP as one finger of 4 um) the schematic's junction areas are a little off.

## Sign-off

`make layout && signoff run signoff/mixer_core.toml` ends in SIGNOFF PASS. DRC (the kit's KLayout deck) finds no error, LVS matches, and the planted fault (`tests/faults/layout_finger_open.patch`, one drain stripe of the transconductor's NMOS pair left open) fails LVS as it should. The row sp_cap is met at the three corners. `signoff extract signoff/mixer_core.toml mixer_core` redoes the extraction and match in seconds.

The figures below come from the `signoff run signoff/mixer_core.toml` that `bash .ci/run` made in a fresh clone of commit 722ed16, on the extracted layout (`build/signoff/mixer_core/report.json` and `spec/values.csv`). At the commit before the degeneration was cut to 24/0.5 and the compensation given its third unit, the same run read 157.1, 156.7 and 160.9 fF.

| Figure | Value |
|---|---|
| Bounding box | 138,631 um2 |
| Extracted wiring capacitance, all nets | 3285 fF |
| SP capacitance at 100 MHz, tt | 157.8 fF |
| SP capacitance at 100 MHz, ss_cold | 158.1 fF |
| SP capacitance at 100 MHz, ff_hot | 158.4 fF |

The sp_cap bench (`benches/sp_cap.sp`) holds every port at the whole circuit's DC levels, lets a free copy of the core settle SP, SN, PG and the baseband nodes, holds a second copy there and drives SP (then SN) with 1 V of AC at 100 MHz. The capacitance is the imaginary part of the current divided by the angular frequency.

Before the smaller park pair and PMOS pair, the same run read 196.7 fF at tt and 203.8 fF at ff_hot, of which 39.0 fF was drawn wiring (about half of it inside the generated devices, the drain stripes' Metal1 beside the source stripes and gates). The drawn wiring added 167 fF in the first version and 52.5 fF before the narrow bands and shortened contacts. `doc/notes/layout.md` gives the steps.

## Simulation netlist

Magic's flat extraction, which sign-off matches against the schematic, keeps every interdigitated unit and dummy as a device of its own (415 MOS) and 1005 coupling capacitors. The whole-circuit benches simulate instead the netlist that `layout/extract.tcl` writes from the same cells (`build/layout/mixer_core.sim.spice`): parallel fingers merged, each merged MOS written as one device of M fingers so that it draws the mismatch of its whole area, and coupling under 0.2 fF dropped. It has 199 devices and 527 capacitors, and `signoff/huenull.toml` names it as mixer_core's `extracted` netlist, which sign-off matches against the schematic before it simulates it. The park bench at tt took 14 s on it against 50 s on Magic's full extraction, and read 211 ns against 204 ns of settling.

## Rendering

`doc/mixer_core.png` is drawn from the GDS that `signoff run` wrote, by `$PYTHON_EXE doc/scripts/render_layout.py`, with the kit's layer colours and only the device and metal layers shown.

![mixer_core](mixer_core.png)
