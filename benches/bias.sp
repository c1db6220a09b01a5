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

xbias vddb 0 cal test bbp bbn vbgm vrefs vrefo vblo ibcm ibpre bias
* the error amplifier's reference divider
rrefo vrefo 0 240k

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
.include include/bias_on.sp
.include include/vrefo_drop.sp

* gain term from a 1 mV gate step on one side
.include include/gm_step.sp

* CAL low
alter vcal dc = 0
op
.include include/bias_cal_off.sp

* TEST low
alter vtest dc = 0
op
.include include/leg_off.sp
.endc
.end
