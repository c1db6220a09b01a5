* core and bias parked: the comparator's input step at every trim code with CAL high, and the
* loads' imbalance at every code with CAL low, from a swept code decoded into the six bits
.param cal=1 test=0 iload=0

VSUP VDD 0 {vdd}

* parked LO, both outputs at VBLO from 50 ohm, RF at VBGM
ELOP LOPX 0 VBLO 0 1
ELON LONX 0 VBLO 0 1
RLOP LOPX LOP 50
RLON LONX LON 50
ERFP RFPX 0 VBGM 0 1
ERFN RFNX 0 VBGM 0 1
RRFP RFPX RFP 50
RRFN RFNX RFN 50

* code bits through 1 kohm, as from the logic's buffers
VCODE CODE 0 dc 0
BT0 T0X 0 V = {vdd}*(floor(v(CODE)/1 + 0.5/1) - 2*floor(v(CODE)/2 + 0.5/2))
BT1 T1X 0 V = {vdd}*(floor(v(CODE)/2 + 0.5/2) - 2*floor(v(CODE)/4 + 0.5/4))
BT2 T2X 0 V = {vdd}*(floor(v(CODE)/4 + 0.5/4) - 2*floor(v(CODE)/8 + 0.5/8))
BT3 T3X 0 V = {vdd}*(floor(v(CODE)/8 + 0.5/8) - 2*floor(v(CODE)/16 + 0.5/16))
BT4 T4X 0 V = {vdd}*(floor(v(CODE)/16 + 0.5/16) - 2*floor(v(CODE)/32 + 0.5/32))
BT5 T5X 0 V = {vdd}*(floor(v(CODE)/32 + 0.5/32) - 2*floor(v(CODE)/64 + 0.5/64))
RT0 T0X T0 1k
RT1 T1X T1 1k
RT2 T2X T2 1k
RT3 T3X T3 1k
RT4 T4X T4 1k
RT5 T5X T5 1k

VCAL CALX 0 {cal*vdd}
RCAL CALX CAL 1k
VTEST TESTX 0 {test*vdd}
RTEST TESTX TEST 1k
VPARK PARKX 0 {vdd}
RPARK PARKX PARK 1k
RIBPRE IBPRE 0 1meg

* equal currents from the loads, standing in for the legs while CAL is low
ILP BBP 0 {iload}
ILN BBN 0 {iload}

XMIX VDD 0 RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL mixer_core
XBIAS VDD 0 CAL TEST BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE bias

.options reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* search: the legs' step at each code, CAL high
dc vcode 0 63 1
let p_off = v(bbp)
let n_off = v(bbn)
alterparam test = 1
reset
dc vcode 0 63 1
let step_p = dc1.p_off - v(bbp)
let step_n = dc1.n_off - v(bbn)
let step_diff = step_p - step_n
wrdata search.dat step_diff step_p

* operation: the loads' imbalance at each code, CAL low, equal ideal currents
alterparam test = 0
alterparam cal = 0
reset
dc vcode 0 63 1
let p_off = v(bbp)
let n_off = v(bbn)
alterparam iload = 100u
reset
dc vcode 0 63 1
let drop_p = dc3.p_off - v(bbp)
let drop_n = dc3.n_off - v(bbn)
let imbalance = 2*(drop_p - drop_n)/(drop_p + drop_n)
wrdata operation.dat imbalance
.endc
.end
