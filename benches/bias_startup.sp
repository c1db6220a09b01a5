Huenull bias cell, start-up from a 1 us supply ramp

* supply ramp, 0 to vdd in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* logic inputs held low by their buffers
xbufcal cal 0 vdd 0 sg13g2_buf_1
xbuftest test 0 vdd 0 sg13g2_buf_1

xbias vdd 0 cal test bbp bbn vbgm vrefs vrefo vblo ibcm ibpre bias
* the error amplifier's reference divider
rrefo vrefo 0 240k

* transconductor pair copy behind unity buffers, drains at VREFS
egp gp 0 vbgm 0 1
edr dr 0 vrefs 0 1
xmtp dr gp 0 0 sg13_lv_nmos w=72u l=0.2u ng=24 as=13.97p ad=13.97p ps=12.9u pd=12.9u
xmtn dr gp 0 0 sg13_lv_nmos w=72u l=0.2u ng=24 as=13.97p ad=13.97p ps=12.9u pd=12.9u

* error amplifier and preamplifier diodes
xmcm ibcm ibcm vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.72p ad=0.72p ps=3.44u pd=3.44u
xmpre ibpre ibpre 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=0.72p ad=0.72p ps=3.44u pd=3.44u

* load resistors, 1.2 kohm each
xrlp vdd bbp 0 rppd w=4u l=18.46u b=0
xrln vdd bbn 0 rppd w=4u l=18.46u b=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vbgm) v(vrefs) v(vblo)
tran 5n 20u uic

* last time outside 1 % of the final VBGM
let final = v(vbgm)[length(v(vbgm)) - 1]
let outside = abs(v(vbgm) - final) gt 0.01 * final
let last_outside = vecmax(outside * time)
let settle_us = last_outside * 1e6
let vbgm_final_v = final
let vrefs_final_v = v(vrefs)[length(v(vrefs)) - 1]
let vblo_final_v = v(vblo)[length(v(vblo)) - 1]
print settle_us vbgm_final_v vrefs_final_v vblo_final_v
.endc
.end
