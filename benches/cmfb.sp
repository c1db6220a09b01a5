Huenull common-mode loop: loop gain at the PMOS pair's gates, static LO and park

* benches/cmfb.tcl runs this deck on a copy of the netlist in which the gates of the PMOS pair at SP
* and SN leave their net (PG) for BREAKG. VBREAK joins them again, and IBREAK drives PG beside it.
* @BREAK@ is the path of the subcircuit that holds the pair. With VBREAK driven, vg is BREAKG's
* voltage; with IBREAK driven, ig is the current that reaches the gates. One instance takes all four
* runs, so that a mismatch sample is the same core in each.

.param vbreak=0 ibreak=0
VSUP VDD 0 {vdd}
VRFD RFD 0 dc 0
.include include/drive.sp
.include include/idle.sp
.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

* Every node gets 1 Tohm to ground, because nodes that only capacitors hold left the
* transient start of the later operating points stuck at ss_cold in some samples
.options rshunt=1e12

.control
set num_threads=1

* static LO
op
let pg_static_v = v(@BREAK@.breakg)
print pg_static_v
alterparam vbreak = 1
reset
ac dec 40 1e3 1e10
let vg = v(@BREAK@.breakg)
alterparam vbreak = 0
alterparam ibreak = 1
reset
ac dec 40 1e3 1e10
let ig = -v.@BREAK@.vbreak#branch

* park, with the test legs and CAL on as in calibration
alterparam ibreak = 0
alterparam park = 1
alterparam test = 1
alterparam cal = 1
reset
op
let pg_park_v = v(@BREAK@.breakg)
print pg_park_v
alterparam vbreak = 1
reset
ac dec 40 1e3 1e10
let vg = v(@BREAK@.breakg)
alterparam vbreak = 0
alterparam ibreak = 1
reset
ac dec 40 1e3 1e10
let ig = -v.@BREAK@.vbreak#branch

let vg_static = ac1.vg
let ig_static = ac2.ig
let vg_park = ac3.vg
let ig_park = ig
.include include/loop_break.sp
meas ac t0_static_db find vdb(t_static) at=1e3
meas ac t0_park_db find vdb(t_park) at=1e3
.include include/loop_margin.sp

* static-LO loop gain for the datasheet, in the run folder
let loop_db = db(t_static)
let loop_phase_deg = 180/pi*cph(t_static)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_db loop_phase_deg
.endc
.end
