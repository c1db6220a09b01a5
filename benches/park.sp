Huenull PARK edges: settling of SP/SN at the rising edge and of the load common mode at the falling edge

VSUP VDD 0 {vdd}
VRFD RFD 0 dc 0
.include include/drive.sp
.include include/idle.sp
.include ../cells/huenull.spice

* PARK from the logic's buffer, 1 kohm with 1 ns edges; the LO buffer holds VBLO while it is high
VPARKE PARKES 0 PWL(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
RPARKE PARKES PARKE 1k
XDUT VDD 0 RFP RFN LOPB LONB BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARKE CMP huenull
BLOP LOPY 0 V = v(VBLO) + 0.3*(1 - v(PARKE)/{vdd})
BLON LONY 0 V = v(VBLO) - 0.3*(1 - v(PARKE)/{vdd})
RLOPB LOPY LOPB 50
RLONB LONY LONB 50

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xdut.xmix.sp) v(xdut.xmix.sn) v(bbp) v(bbn) v(parke)
tran 0.2n 3u 0 1n

* SP/SN common mode after PARK rises, load common mode after it falls, each within 2 mV
let band = 2m
let sig = (v(xdut.xmix.sp) + v(xdut.xmix.sn))/2
let t_edge = 1u
let t_end = 1.9u
.include include/edge_settle.sp
let park_rise_settle_ns = settle_ns
let sig = (v(bbp) + v(bbn))/2
let t_edge = 2u
let t_end = 2.9u
.include include/edge_settle.sp
let park_fall_settle_ns = settle_ns
print park_rise_settle_ns park_fall_settle_ns
.endc
.end
