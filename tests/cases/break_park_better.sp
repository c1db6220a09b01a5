Loop measure at a break on two ideal two-pole loops, park the better

* gm1 R1 C1 gm2 R2 C2 RL, and the input side's RIN and CIN, for each state. The break loads the
* driving side, so T = gm1 Z1 gm2 (Z2 || RL) with Z1 = (R1 || RIN)/(1 + s (R1 || RIN)(C1 + CIN)).
.param s_gm1=1m s_r1=200k s_c1=10p s_rin=200k s_cin=5.9p s_gm2=1m s_r2=10k s_c2=0.795p s_rl=10k
.param p_gm1=2m p_r1=200k p_c1=10p p_rin=200k p_cin=5.9p p_gm2=1m p_r2=10k p_c2=0.159p p_rl=10k
.param vbreak=0 ibreak=0

* N1 drives the input side NG through VBREAK; IBREAK drives N1
.subckt twopole gm1=1m r1=100k c1=1n rin=100k cin=1p gm2=1m r2=10k c2=10p rl=10k vb=0 ib=0
G1 N1 0 B 0 {gm1}
R1 N1 0 {r1}
C1 N1 0 {c1}
VBREAK NG N1 dc 0 ac {vb}
IBREAK 0 N1 dc 0 ac {ib}
RIN NG 0 {rin}
CIN NG 0 {cin}
G2 0 B NG 0 {gm2}
R2 B 0 {r2}
C2 B 0 {c2}
RL B 0 {rl}
.ends twopole

XS twopole gm1={s_gm1} r1={s_r1} c1={s_c1} rin={s_rin} cin={s_cin} gm2={s_gm2} r2={s_r2} c2={s_c2} rl={s_rl} vb={vbreak} ib={ibreak}
XP twopole gm1={p_gm1} r1={p_r1} c1={p_c1} rin={p_rin} cin={p_cin} gm2={p_gm2} r2={p_r2} c2={p_c2} rl={p_rl} vb={vbreak} ib={ibreak}
.control
alterparam vbreak = 1
reset
ac dec 40 1e3 1e10
let vgs = v(xs.ng)
let vgp = v(xp.ng)
alterparam vbreak = 0
alterparam ibreak = 1
reset
ac dec 40 1e3 1e10
let vg_static = ac1.vgs
let vg_park = ac1.vgp
let ig_static = -v.xs.vbreak#branch
let ig_park = -v.xp.vbreak#branch
.include ../../benches/include/loop_break.sp
.include ../../benches/include/loop_margin.sp
.endc
.end
