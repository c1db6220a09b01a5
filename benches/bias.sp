Huenull bias cell with its loads

* supplies
* the cell has its own supply source so that its current can be read apart from the loads
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* logic inputs from standard-cell buffers
vcal cala 0 {vdd}
vtest testa 0 {vdd}
xbufcal cal cala vdd 0 sg13g2_buf_1
xbuftest test testa vdd 0 sg13g2_buf_1

xbias vddb 0 cal test bbp bbn vbgm vrefs vblo ibcm ibpre bias

* transconductor pair copy
* gates follow VBGM through unity buffers like the RF driver, drains held at VREFS
egp gp 0 vbgm 0 1
vgstep gn gp 0
edr dr 0 vrefs 0 1
vtp dr dtp 0
vtn dr dtn 0
xmtp dtp gp 0 0 sg13_lv_nmos w=72u l=0.2u ng=24 as=13.97p ad=13.97p ps=12.9u pd=12.9u
xmtn dtn gn 0 0 sg13_lv_nmos w=72u l=0.2u ng=24 as=13.97p ad=13.97p ps=12.9u pd=12.9u

* switch copy, gate 0.30 V above VBLO, source at VREFS, drain at the running BBP level
elo lo 0 vblo 0 1
vlo lohigh lo 0.3
vsw sws dr 0
vswd swd 0 {vdd - 0.45}
xmsw swd lohigh sws 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* error amplifier diode on IBCM
vcm vdd cms 0
xmcm ibcm ibcm cms vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.72p ad=0.72p ps=3.44u pd=3.44u

* preamplifier diode on IBPRE
vpre pres 0 0
xmpre ibpre ibpre pres 0 sg13_lv_nmos w=4u l=1u ng=2 as=0.72p ad=0.72p ps=3.44u pd=3.44u

* load resistors, 1.5 kohm each
vlp vdd lpt 0
vln vdd lnt 0
xrlp lpt bbp 0 rppd w=4u l=22.8u b=0
xrln lnt bbn 0 rppd w=4u l=22.8u b=0

.control
set num_threads=1
op
set high = "$&v(vdd)"

* CAL and TEST high
let gm_current_ma = 1000 * (i(vtp) + i(vtn)) / 2
let vrefs_v = v(vrefs)
let vblo_v = v(vblo)
let vbgm_v = v(vbgm)
let switch_current_ma = -1000 * i(vswd)
let ibcm_ua = 1e6 * i(vcm)
let ibpre_ua = 1e6 * i(vpre)
let leg_current_ua = 1e6 * (i(vlp) + i(vln)) / 2
let load_ohm = (v(vdd) - v(bbp)) / i(vlp)
let leg_vds_v = v(xbias.dp) - v(xbias.sp)
print gm_current_ma vrefs_v vblo_v vbgm_v switch_current_ma ibcm_ua ibpre_ua leg_current_ua leg_vds_v

* gain term from a 1 mV gate step on one side
let current_before = i(vtn)
set current_before = "$&current_before"
set load_ohm = "$&load_ohm"
alter vgstep dc = 1m
op
let gm_ms = (i(vtn) - $current_before) / 1m * 1000
let gm_r0 = gm_ms / 1000 * $load_ohm
print gm_ms gm_r0
alter vgstep dc = 0

* CAL low
alter vcal dc = 0
op
let ibpre_off_ua = 1e6 * i(vpre)
let bias_current_ua = -1e6 * i(vddb)
print ibpre_off_ua bias_current_ua

* TEST low
alter vtest dc = 0
op
let leg_off_na = 1e9 * (i(vlp) + i(vln)) / 2
print leg_off_na
.endc
.end
