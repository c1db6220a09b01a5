* core with SP and SN held in turn at VREFS, the other side high so that its switches are off:
* the LO differential at which each pair splits its current equally, drains held at VREFO. The
* holds take whatever the transconductor and the PMOS pair drive into SP and SN.
.param vlo_diff=0 sp_on=0 sn_on=0

VSUP VDD 0 {vdd}

* RF gates at ground, PG from the loop
RRFP RFP 0 50
RRFN RFN 0 50
BSP xmix.sp 0 V = {sp_on}*v(VREFS) + (1 - {sp_on})*v(VDD)
BSN xmix.sn 0 V = {sn_on}*v(VREFS) + (1 - {sn_on})*v(VDD)

* LO around VBLO
VDIFF LOD 0 dc {vlo_diff}
ELOP LOP VBLO LOD 0 0.5
ELON LON VBLO LOD 0 -0.5

* loads' nodes held at VREFO
EREF REF 0 VREFO 0 1
VBBP REF BBP dc 0
VBBN REF BBN dc 0

XMIX VDD 0 RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL mixer_core
XBIAS VDD 0 CAL TEST BIASP BIASN VBGM VREFS VREFO VBLO IBCM IBPRE bias
RLEGP VDD BIASP 2.4k
RLEGN VDD BIASN 2.4k

.include include/idle.sp

.options reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* the loads' own currents with both sides off, then each side in turn
dc vdiff -30m 30m 0.5m
let base = i(vbbp) - i(vbbn)
alterparam sp_on = 1
reset
dc vdiff -30m 30m 0.5m
let split_a = i(vbbp) - i(vbbn) - dc1.base
wrdata pair_sp.dat split_a
alterparam sp_on = 0
alterparam sn_on = 1
reset
dc vdiff -30m 30m 0.5m
let split_b = i(vbbn) - i(vbbp) + dc1.base
wrdata pair_sn.dat split_b
.endc
.end
