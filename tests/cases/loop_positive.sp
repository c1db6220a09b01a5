Loop measure on two positive loops, which must give no phase margin

* gm1 R1 C1 gm2 R2 C2 RL for each state; the expected margins follow from T = gm1 R1/(1 + s R1 C1) gm2 (Z2 || RL)
.param s_gm1=1m s_r1=100k s_c1=15.9p s_gm2=1m s_r2=10k s_c2=0.159p s_rl=10k
.param p_gm1=1m p_r1=100k p_c1=15.9p p_gm2=1m p_r2=10k p_c2=0.795p p_rl=10k

.subckt twopole gm1=1m r1=100k c1=1n gm2=1m r2=10k c2=10p rl=10k vac=0 iac=0
G1 N1 0 B 0 {gm1}
R1 N1 0 {r1}
C1 N1 0 {c1}
G2 A 0 N1 0 {gm2}
R2 A 0 {r2}
C2 A 0 {c2}
RL B 0 {rl}
VINJ B A dc 0 ac {vac}
IINJ 0 B dc 0 ac {iac}
.ends twopole

XVS twopole gm1={s_gm1} r1={s_r1} c1={s_c1} gm2={s_gm2} r2={s_r2} c2={s_c2} rl={s_rl} vac=1
XIS twopole gm1={s_gm1} r1={s_r1} c1={s_c1} gm2={s_gm2} r2={s_r2} c2={s_c2} rl={s_rl} iac=1
XVP twopole gm1={p_gm1} r1={p_r1} c1={p_c1} gm2={p_gm2} r2={p_r2} c2={p_c2} rl={p_rl} vac=1
XIP twopole gm1={p_gm1} r1={p_r1} c1={p_c1} gm2={p_gm2} r2={p_r2} c2={p_c2} rl={p_rl} iac=1
.control
ac dec 40 1e3 1e10
let vret_static = v(xvs.a)
let vfwd_static = v(xvs.b)
let iret_static = i(v.xis.vinj)
let vret_park = v(xvp.a)
let vfwd_park = v(xvp.b)
let iret_park = i(v.xip.vinj)
.include ../../benches/include/double_injection.sp
let att_static = 100
let att_park = 100
.include ../../benches/include/loop_margin.sp
.endc
.end
