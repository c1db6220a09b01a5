Huenull second-order common-mode current into the loads, LO running, one RF tone

* One rig per tone amplitude. The tone sits 10 MHz above the LO, so its own product lands at
* 10 MHz and the DC shift of the load common mode is the rectified part alone.
.subckt rig VDD arf=0 ftone=0 tflip=0
.include include/drive_running.sp
.include include/idle.sp
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull
ECM CM 0 VOL='(v(BBP) + v(BBN))/2'
.ends rig

.include ../cells/huenull.spice
VSUP VDD 0 {vdd}
* The tone and its never-reached flip are given on each instance, since the drivers' own
* defaults would override the subcircuit's.
XQUIET VDD rig arf=0 ftone=2.15e9 tflip=1
XTONE VDD rig arf=50m ftone=2.15e9 tflip=1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xquiet.cm) v(xtone.cm) v(xtone.xdut.xmix.sp) v(xquiet.xdut.xmix.sp)
tran 1p 200n 0 2p
* 100 ns is 1 period of the 10 MHz product and 214 LO periods
meas tran cm_quiet avg v(xquiet.cm) from=100n to=200n
meas tran cm_tone avg v(xtone.cm) from=100n to=200n
meas tran sp_quiet avg v(xquiet.xdut.xmix.sp) from=100n to=200n
meas tran sp_tone avg v(xtone.xdut.xmix.sp) from=100n to=200n
* R0 is taken at its nominal 1.5 kohm, so the figure is that much off at the passive corners.
let apin = 50e-3
let r0 = 1500
.include include/rectified.sp
.endc
.end
