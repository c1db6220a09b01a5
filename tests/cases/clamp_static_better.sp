Loop measure from held and closed runs on two ideal two-pole loops, static the better

* gm1 R1 C1 gm2 R2 C2 RL for each state; the expected margins follow from T = gm1 R1/(1 + s R1 C1) gm2 (Z2 || RL)
.param s_gm1=1m s_r1=100k s_c1=15.9p s_gm2=1m s_r2=10k s_c2=0.159p s_rl=10k
.param p_gm1=1m p_r1=100k p_c1=15.9p p_gm2=1m p_r2=10k p_c2=0.795p p_rl=10k
.param rhold=1e15

* a unit current into B; N1 held at AC ground through rhold in the held run
.subckt twopole gm1=1m r1=100k c1=1n gm2=1m r2=10k c2=10p rl=10k rh=1e15
G1 N1 0 B 0 {gm1}
R1 N1 0 {r1}
C1 N1 0 {c1}
G2 0 B N1 0 {gm2}
R2 B 0 {r2}
C2 B 0 {c2}
RL B 0 {rl}
IINJ 0 B dc 0 ac 1
RH N1 H {rh}
VH H 0 dc 0
.ends twopole

XS twopole gm1={s_gm1} r1={s_r1} c1={s_c1} gm2={s_gm2} r2={s_r2} c2={s_c2} rl={s_rl} rh={rhold}
XP twopole gm1={p_gm1} r1={p_r1} c1={p_c1} gm2={p_gm2} r2={p_r2} c2={p_c2} rl={p_rl} rh={rhold}
.control
ac dec 40 1e3 1e10
let vcs = v(xs.b)
let vcp = v(xp.b)
alterparam rhold = 1m
reset
ac dec 40 1e3 1e10
let vc_static = ac1.vcs
let vd_static = v(xs.b)
let vc_park = ac1.vcp
let vd_park = v(xp.b)
.include ../../benches/include/clamp_ratio.sp
.include ../../benches/include/loop_margin.sp
.endc
.end
