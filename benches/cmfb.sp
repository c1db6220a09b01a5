Huenull common-mode loop: loop gain by Tian probe at PG, and common-mode current attenuation

* One rig a test, so that each .ac holds every injection and no vector crosses plots.
.subckt rig VDD park=0 vac=0 iac=0 icm=0
.param vlo=0.3 rs=50

* bias and references
XBIAS VDD 0 0 0 BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE bias
VPARK PARK 0 {park*vdd}
VIBPRE IBPRE 0 0.5

* RF driver, 50 ohm per side at VBGM
ERFP RFPS 0 VBGM 0 1
ERFN RFNS 0 VBGM 0 1
RRFP RFPS RFP {rs}
RRFN RFNS RFN {rs}

* LO driver, static or parked, 50 ohm per side around VBLO
ELOP LOPS 0 VBLO 0 1
ELON LONS 0 VBLO 0 1
VLOP LOPS LOPX dc {-vlo*(1-park)}
VLON LONS LONX dc {vlo*(1-park)}
RLOP LOPX LOP {rs}
RLON LONX LON {rs}

* core from leaves, wired as in the mixer, with the loop broken at PG
XGM VDD 0 RFP RFN SP SN PG transconductor
XAMP VDD 0 SP SN BBP BBN VREFS VREFO PGA IBCM PARK cmfb_amp
VINJ PG PGA dc 0 ac {vac}
IINJ 0 PG dc 0 ac {iac}
VSWP SP SPQ dc 0
VSWN SN SNQ dc 0
XSW SPQ SNQ LOP LON BBP BBN 0 switch_quad
XLOAD VDD TOPP TOPN BBP BBN 0 load
XTRIM VDD 0 TOPP TOPN 0 0 0 0 0 VDD 0 trim_array

* common-mode test current at the transconductor drains
ICMP 0 SP dc 0 ac {icm}
ICMN 0 SN dc 0 ac {icm}

* preamp input caps as the baseband load
XCIP BBP 0 cap_cmim w=36.5u l=36.5u
XCIN BBN 0 cap_cmim w=36.5u l=36.5u
.ends rig

VSUP VDD 0 {vdd}
XVS VDD rig park=0 vac=1
XIS VDD rig park=0 iac=1
XCS VDD rig park=0 icm=1
XVP VDD rig park=1 vac=1
XIP VDD rig park=1 iac=1
XCP VDD rig park=1 icm=1

.control
set num_threads=1
op
print v(xvs.sp) v(xvs.pg) v(xvs.bbp) v(xvp.sp) v(xvp.pg) v(xvp.bbp)

ac dec 40 1e3 1e10

let vret_static = v(xvs.pga)
let vfwd_static = v(xvs.pg)
let iret_static = i(v.xis.vinj)
let vret_park = v(xvp.pga)
let vfwd_park = v(xvp.pg)
let iret_park = i(v.xip.vinj)
.include include/double_injection.sp
let atts = 20*log10(2/mag(i(v.xcs.vswp) + i(v.xcs.vswn)))
let attp = 20*log10(2/mag(i(v.xcp.vswp) + i(v.xcp.vswn)))
meas ac t0_static_db find vdb(t_static) at=1e3
meas ac t0_park_db find vdb(t_park) at=1e3
meas ac att_static find atts at=1e6
meas ac att_park find attp at=1e6
.include include/loop_margin.sp
.endc
.end
