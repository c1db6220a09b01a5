Huenull operating point: current split and switch headroom with static LO, running LO, and park with TEST on

* One rig a state, so that one run holds all three.
.subckt rig VDD park=0 run=0 test=0 cal=0
.param rs=50 vlo=0.3 flo=2.14e9 tlo={1/flo} tedge=50p
ERFP RFP_S 0 VBGM 0 1
ERFN RFN_S 0 VBGM 0 1
RRFP RFP_S RFP {rs}
RRFN RFN_S RFN {rs}
ELOP LOPS 0 VBLO 0 1
ELON LONS 0 VBLO 0 1
VLOP LOPX LOPS PULSE({vlo*(1-park)*(1-2*run)} {vlo*(1-park)} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
VLON LONX LONS PULSE({-vlo*(1-park)*(1-2*run)} {-vlo*(1-park)} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
RLOP LOPX LOP {rs}
RLON LONX LON {rs}
.include include/idle.sp
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull_parts
.ends rig

.include include/parts.sp

VSUP VDD 0 {vdd}
XSTATIC VDD rig
XRUN VDD rig run=1
XPARK VDD rig park=1 test=1 cal=1

.options method=gear reltol=1e-4

.control
set num_threads=1
op

* gate levels with static LO and at park
print v(xstatic.lop) v(xstatic.lon) v(xpark.lop) v(xpark.lon)

let n_static = @n.xstatic.xdut.xmix.xgm.xmnp.nsg13_lv_nmos[ids]
let p_static = @n.xstatic.xdut.xmix.xgm.xmpp.nsg13_lv_pmos[ids]
let share_static = 100*abs(p_static/n_static)
let vds_static = v(xstatic.bbp) - v(xstatic.xdut.xmix.sp)
let vdsat_static = @n.xstatic.xdut.xmix.xsw.xmspp.nsg13_lv_nmos[vdss]
let headroom_static = 1000*(vds_static - vdsat_static)

let n_park = @n.xpark.xdut.xmix.xgm.xmnp.nsg13_lv_nmos[ids]
let p_park = @n.xpark.xdut.xmix.xgm.xmpp.nsg13_lv_pmos[ids]
let share_park = 100*abs(p_park/n_park)
let park_switch_ua = 1e6*abs(@n.xpark.xdut.xmix.xsw.xmspp.nsg13_lv_nmos[ids])
print share_static headroom_static share_park park_switch_ua

* PG in both states, and the load drop that VREFO sets
let pg_static_v = v(xstatic.xdut.xmix.pg)
let pg_park_v = v(xpark.xdut.xmix.pg)
let load_drop_v = v(vdd) - (v(xstatic.bbp) + v(xstatic.bbn))/2
print pg_static_v pg_park_v load_drop_v

* output conductance at SP, the NMOS drain and the degenerated PMOS drain in parallel
let gds_n = @n.xstatic.xdut.xmix.xgm.xmnp.nsg13_lv_nmos[gds]
let gds_p = @n.xstatic.xdut.xmix.xgm.xmpp.nsg13_lv_pmos[gds]
let gm_p = @n.xstatic.xdut.xmix.xgm.xmpp.nsg13_lv_pmos[gm]
let r_degen = (v(vdd) - v(xstatic.xdut.xmix.xgm.sdp))/abs(p_static)
.include include/output_conductance.sp

* running LO, averaged over whole LO periods after 10 ns
save @n.xrun.xdut.xmix.xgm.xmnp.nsg13_lv_nmos[ids] @n.xrun.xdut.xmix.xgm.xmpp.nsg13_lv_pmos[ids]
save v(xrun.bbp) v(xrun.xdut.xmix.sp)
tran 1p 20n 0 4p
meas tran n_run avg @n.xrun.xdut.xmix.xgm.xmnp.nsg13_lv_nmos[ids] from=10.28n to=19.626n
meas tran p_run avg @n.xrun.xdut.xmix.xgm.xmpp.nsg13_lv_pmos[ids] from=10.28n to=19.626n
meas tran bb_run avg v(xrun.bbp) from=10.28n to=19.626n
meas tran sp_run avg v(xrun.xdut.xmix.sp) from=10.28n to=19.626n
let share_run = 100*abs(p_run/n_run)
* The running switch is judged against its static VDSAT, since its peak gate level is the static one.
let headroom_run = 1000*(bb_run - sp_run - op1.vdsat_static)
print share_run headroom_run

let lower_a = op1.share_static
let lower_b = share_run
.include include/lower_of.sp
let lower_a = lower
let lower_b = op1.share_park
.include include/lower_of.sp
let pmos_share_pct = lower
let lower_a = op1.headroom_static
let lower_b = headroom_run
.include include/lower_of.sp
let switch_vds_mv = lower
print pmos_share_pct switch_vds_mv
.endc
.end
