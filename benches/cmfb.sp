Huenull common-mode loop: loop gain and common-mode current attenuation on the drawn core, static LO and park

* A common-mode current enters SP and SN. With the loop closed, the sensed node (the loads' common
* mode with static LO, SP and SN at park) moves by 1/(1 + T) of what it moves with PG held at AC
* ground. The hold is a source at PG's own closed-loop level through 1 mohm, so the operating point
* stays the closed loop's; in the closed runs it hangs from 1e15 ohm. One instance takes all four
* runs, so that a mismatch sample is the same core in each. With static LO the loads' response is
* the current that reaches them; the held run sends all but the transconductor's own share of the
* injected current there, so the static attenuation printed is a lower bound of the injected over
* the arriving current.

.param pgdc=0 rhold=1e15
VSUP VDD 0 {vdd}
VRFD RFD 0 dc 0
.include include/drive.sp
.include include/idle.sp
.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

* the test current into SP and SN, and the hold on PG
IINJP 0 xdut.xmix.sp dc 0 ac 1
IINJN 0 xdut.xmix.sn dc 0 ac 1
RHOLD xdut.xmix.pg PGH {rhold}
VHOLD PGH 0 dc {pgdc}

* Every node gets 1 Tohm to ground, because nodes that only capacitors hold left the
* transient start of the later operating points stuck at ss_cold in some samples
.options rshunt=1e12

.control
set num_threads=1
* static LO: closed, then held
op
let pg_static_v = v(xdut.xmix.pg)
print pg_static_v
ac dec 40 1e3 1e10
let vc = (v(bbp) + v(bbn))/2
alterparam pgdc = $&op1.pg_static_v
alterparam rhold = 1m
reset
ac dec 40 1e3 1e10
let vd = (v(bbp) + v(bbn))/2
* park, with the test legs and CAL on as in calibration: closed, then held
alterparam rhold = 1e15
alterparam park = 1
alterparam test = 1
alterparam cal = 1
reset
op
let pg_park_v = v(xdut.xmix.pg)
print pg_park_v
ac dec 40 1e3 1e10
let vc = (v(xdut.xmix.sp) + v(xdut.xmix.sn))/2
alterparam pgdc = $&op2.pg_park_v
alterparam rhold = 1m
reset
ac dec 40 1e3 1e10
let vd = (v(xdut.xmix.sp) + v(xdut.xmix.sn))/2
let vc_static = ac1.vc
let vd_static = ac2.vd
let vc_park = ac3.vc
let vd_park = vd
.include include/clamp_ratio.sp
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
