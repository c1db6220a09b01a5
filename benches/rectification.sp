Huenull second-order common-mode current at the loads, LO running, two RF tones, against the loop

* The tones sit 10 and 20 MHz above the LO, so their IM2 product at the loads is a 10 MHz common
* mode. A second rig takes a 10 MHz common-mode current at the load nodes, which gives |1 + T| there,
* and a third holds the transconductor's drains and PG at their closed-loop levels for its own a2.
.subckt rig VDD arf=0 arf2=0 ftone=0 ftone2=0 tflip=0 icm=0
.include include/drive_running.sp
.include include/idle.sp
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull
ICMP BBP 0 SIN(0 {icm} 10meg)
ICMN BBN 0 SIN(0 {icm} 10meg)
ECM CM 0 VOL='(v(BBP) + v(BBN))/2'
.ends rig

.subckt held VDD arf=0 arf2=0 ftone=0 ftone2=0 tflip=0
.include include/drive_running.sp
XBIAS VDD 0 0 0 BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE bias
RBBP VDD BBP 2.4k
RBBN VDD BBN 2.4k
RREFO VREFO 0 240k
VIBCM IBCM VDD dc -0.5
VIBPRE IBPRE 0 dc 0.5
XGM VDD 0 RFP RFN SP SN PG transconductor
VSP SP 0 dc 0.35
VSN SN 0 dc 0.35
VPG PG 0 dc 0.35
.ends held

.include ../cells/huenull.spice
VSUP VDD 0 {vdd}
* The tones and the never-reached flip are given on each instance, since the drivers' own
* defaults would override the subcircuit's.
XTONES VDD rig arf=50m arf2=50m ftone=2.15e9 ftone2=2.16e9 tflip=1
XINJ VDD rig arf=0 arf2=0 ftone=2.15e9 ftone2=2.16e9 tflip=1 icm=20u
XHELD VDD held arf=50m arf2=50m ftone=2.15e9 ftone2=2.16e9 tflip=1

.options method=gear reltol=1e-4
.control
set num_threads=1

* closed-loop levels of the drains and PG for the held transconductor
op
let sp_level = (v(xtones.xdut.xmix.sp) + v(xtones.xdut.xmix.sn))/2
let pg_level = v(xtones.xdut.xmix.pg)
alter v.xheld.vsp dc = sp_level
alter v.xheld.vsn dc = sp_level
alter v.xheld.vpg dc = pg_level
print sp_level pg_level

save v(xtones.cm) v(xinj.cm) i(v.xheld.vsp) i(v.xheld.vsn)
tran 1p 200n 0 8p

* 100 ns is one period of the 10 MHz product and 214 LO periods
set tone_f = 10e6
set w_from = 100n
set w_to = 200n
let sig = v(xtones.cm)
.include include/tone_amplitude.sp
let vcm_tones = amplitude
let sig = v(xinj.cm)
.include include/tone_amplitude.sp
let vcm_inj = amplitude
let sig = (i(v.xheld.vsp) + i(v.xheld.vsn))/2
.include include/tone_amplitude.sp
let iim2_held = amplitude

* R0 and the load's capacitance at nominal, so that only a2_seen and loop_att_db move with the
* passive corner; the ratio does not depend on them.
let i_inj = 20u
let a_gate = 25m
let f_im2 = 10e6
let r0 = 2400
let c_load = 11p
.include include/bypass.sp
.endc
.end
