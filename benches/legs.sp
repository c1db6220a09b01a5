Huenull bias cell, test leg matching

vdd vdd 0 {vdd}
vcal cala 0 {vdd}
vtest testa 0 {vdd}
xbufcal cal cala vdd 0 sg13g2_buf_1
xbuftest test testa vdd 0 sg13g2_buf_1

xbias vdd 0 cal test bbp bbn vbgm vrefs vrefo vblo ibcm ibpre bias
* the error amplifier's reference divider
rrefo vrefo 0 240k

* error amplifier and preamplifier diodes
xmcm ibcm ibcm vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.72p ad=0.72p ps=3.44u pd=3.44u
xmpre ibpre ibpre 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=0.72p ad=0.72p ps=3.44u pd=3.44u

* load resistors, 1.2 kohm each
vlp vdd lpt 0
vln vdd lnt 0
xrlp lpt bbp 0 rppd w=4u l=18.46u b=0
xrln lnt bbn 0 rppd w=4u l=18.46u b=0

.control
set num_threads=1
op
.include include/leg_mismatch.sp
.endc
.end
