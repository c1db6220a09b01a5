Bias measures with the switch copy, the IBPRE diode, VREFO and the gate step source missing, which must fail

.subckt legcell top
rtop top dp 1k
vdp dp 0 0.6
vsp sp 0 0.2
.ends

* supplies, the cell drawing 150 uA
vdd vdd 0 1.2
vddb vddb 0 1.2
rcell vddb 0 8k

* levels
vrefs vrefs 0 0.35
vblo vblo 0 0.7
vbgm vbgm 0 0.55
xbias vrefs legcell

* transconductor copy: 1.3 mA fixed on P, 3 mS on N
egp gp 0 vbgm 0 1
vgn gn 0 0.55
edr dr 0 vrefs 0 1
vtp dr dtp 0
vtn dr dtn 0
itp dtp 0 1.3m
gtn dtn 0 gn 0 3m


* diodes: 10 uA drawn from the supply, 20 uA sunk to ground
vcm vdd cms 0
icm cms 0 10u

* loads of 1.5 kohm with 100 and 110 uA legs
vlp vdd lpt 0
vln vdd lnt 0
rlp lpt bbp 1.5k
rln lnt bbn 1.5k
ilp bbp 0 100u
iln bbn 0 110u

.control
set num_threads=1
op
.include ../../benches/include/bias_on.sp
.include ../../benches/include/vrefo_drop.sp
.include ../../benches/include/gm_step.sp
alter rcell = 10k
op
.include ../../benches/include/bias_cal_off.sp
alter ilp dc = 2n
alter iln dc = 4n
op
.include ../../benches/include/leg_off.sp
.endc
.end
