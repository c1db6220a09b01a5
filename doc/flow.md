# Calibration logic through the stock flow

The calibration logic (rtl/calibration.sv) is placed and routed on its own by the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2, and the routed layout is then timed once at each Liberty corner. flow/run.tcl does both and prints three figures, `violations`, `setup_slack_ns` and `hold_slack_ns`, which the flow bench in signoff/huenull.toml judges against the specification's rows. `make flow` runs it by hand.

## What the flow runs with

flow/config.mk is an ordinary ORFS design configuration. The runner calls `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN finish`, so every result, report and log lands in its run folder RUN. Under signoff that is the bench's own run folder ($SIGNOFF_DIR), so two sign-off runs, or a sign-off run and `make flow`, never share a file. `make flow` empties build/flow (or the folder given as FLOW_RUN) and runs there. The runner refuses a folder that already holds a flow run, so each run starts from the RTL.

| Setting | Value | Why |
|---|---|---|
| Front end | SYNTH_HDL_FRONTEND = slang | the RTL is SystemVerilog (enum, int parameters) |
| Floorplan | CORE_UTILIZATION = 35, PLACE_DENSITY = 0.60 | a small block, with room for hold buffers |
| Repair corners | CORNERS = slow fast, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell Liberty | the stock flow otherwise repairs the typical corner only |
| Hold margin | HOLD_SLACK_MARGIN = 0.1 ns | the flow's estimate differs a little from the timing run below |
| Clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 | Liberty's fanout limit of 8 binds the tree too |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), layer adjustment 0.3 (flow/fastroute.tcl) | the platform's own tracks miss the cells' grid |
| Fillers | sg13g2_fill_1, sg13g2_fill_2 | the flow places fillers after routing, and the stock list's decap cells have Metal1 inside the row, which the router never saw |
| Threads | the second argument (`make flow` gives FLOW_CORES, 2 by default), else OMP_NUM_THREADS, else 1 | signoff grants a command bench one core and sets OMP_NUM_THREADS to match |

flow/constraint.sdc gives a 50 ns clock (20 MHz) on `clk` with 0.2 ns setup and 0.05 ns hold uncertainty. Every input is driven by an sg13g2_buf_4 and gets 10 ns (a fifth of the period) as its latest arrival and 0 ns as its earliest. That covers CMP, which settles within the latch delay (5 ns at most) after STROBE rises, and START and the reset release, which come from a controller on the same clock. Each output drives one sg13g2_buf_4 at the analog's edge, so it carries 10 fF (the buffer's 4 fF and a short wire), and it must settle 10 ns before the next edge. The earliest arrival of 0 ns on the inputs is harsher than any real driver, so the flow puts a hold buffer on `rst_n`, `start` and `cmp` (three sg13g2_dlygate4sd3_1).

## Timing and DRC checks

After the flow, flow/drc.tcl runs the router's DRC check on 6_final.odb, so that the fillers placed after routing are included. The figure `violations` is the larger of that count and the count in the router's own report (5_route_drc.rpt). Both reports are empty when the layout is clean.

flow/sta.tcl then reads 6_final.odb and 6_final.sdc in one openroad session for each corner, with one Liberty loaded (slow, then fast), clocks propagated, a 5 % derate (`set_timing_derate -early 0.95 -late 1.05` on cells and nets) and parasitics extracted afresh with the flow's OpenRCX rules. Its logs (sta_slow.log and sta_fast.log in the run folder) hold the worst paths. `setup_slack_ns` and `hold_slack_ns` are the lowest of the two corners. Recovery and removal checks on `rst_n` count in them too.

The runner stops with a message on stderr and a non-zero exit if the flow fails, if 6_final.odb or 6_final.sdc is missing, if either openroad session fails, or if a report or log is missing or holds a line that it can't read (for example a slack of INF when nothing is constrained). These readers have known-answer tests in tests/run.tcl, on small reports in tests/cases/flow_*.

## Results

From `make flow` (2 threads, in build/flow) and from `signoff sim signoff/huenull.toml flow --out /tmp/h2/flow` (1 thread, in the bench's run folder), both on commit 2133e0e, on the routed and extracted layout. The two runs gave the same figures, which are also those of the earlier runs at commit dcd8394:

| Figure | Value | Row's limit | Corner of the worst |
|---|---|---|---|
| violations | 0 | at most 0 | |
| setup_slack_ns | 38.29 | at least 0 | slow (39.16 at fast) |
| hold_slack_ns | 0.122 | at least 0 | fast (0.364 at slow) |

The worst setup path runs from `start` through the next-state logic into `trim[1]`. The worst hold path runs from `start` through its hold buffer into `start_previous`, at the fast corner.

| Cells | Count | Area (um2) |
|---|---|---|
| After synthesis | 136, of which 23 flip-flops | 2,170 |
| Routed, without fillers | 164 (5 clock buffers, 1 clock inverter, 27 port, placement and hold buffers) | 2,415 |
| Fillers | 1,001 | 3,500 |

The die is 113.8 um square with a 5,915 um2 core (41 % used), most of it the margin that the platform keeps for its power ring. The whole run, flow and both timing sessions, took 95 s of wall time with `make flow` (93 s of user and 20 s of system CPU) and 107 s under signoff on one thread (95 s and 17 s), on a machine that other jobs shared. Detailed routing is the longest step.

## What is not checked here

The router's DRC check skips the LEF58 enclosure rules of the cuts (it warns DRT-0349 for each via layer), and the kit's KLayout DRC and LVS are not run on the GDS (the stock flow's `make lvs` fails as installed). The extraction uses the flow's nominal rules at both corners. The figures judge the logic alone, with its ports budgeted as above; the buffers that the co-simulation benches put between the logic and the analog are not part of this layout.
