Huenull start-up: bias and common-mode loop after a 1 us supply ramp

.param park=0
VSUP VDD 0 PWL(0 0 1u {vdd})
VRFD RFD 0 dc 0
.include include/drive.sp
.include include/idle.sp
.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

.options method=gear reltol=1e-4
.save v(vbgm) v(vblo) v(xdut.vrefs) v(xdut.vrefo) v(xdut.xmix.pg) v(xdut.xmix.sp) v(xdut.xmix.sn) v(bbp) v(bbn) v(xdut.xbias.gl)

.control
set num_threads=1
* The supply is ramped from zero without an operating point, as at power-up.
tran 2n 15u 0 5n uic
set settle_nodes = ( vbgm vblo xdut.vrefs xdut.vrefo xdut.xmix.pg xdut.xmix.sp xdut.xmix.sn bbp bbn xdut.xbias.gl )
.include include/settle.sp
.endc
.end
