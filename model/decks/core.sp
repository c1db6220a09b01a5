* core and bias with static LO: in-phase current into the on switch, baseband load, and the
* common-mode transimpedance from SP/SN to the loads with the loop closed and with PG held
.param flo=2.14e9 vlo=0.3 rs=50 rfac=0 iac=0 icm=0 pgdc=0 rhold=1e15

VSUP VDD 0 {vdd}

* RF from 50 ohm per side at VBGM
VRF RFD 0 dc 0 ac {rfac}
ERFP RFPX VBGM RFD 0 0.5
ERFN RFNX VBGM RFD 0 -0.5
RRFP RFPX RFP {rs}
RRFN RFNX RFN {rs}
EPIN PIND 0 RFP RFN 1

* static LO, LOP high
ELOP LOPS 0 VBLO 0 1
ELON LONS 0 VBLO 0 1
VLOP LOPX LOPS dc {vlo}
VLON LONX LONS dc {-vlo}
RLOP LOPX LOP {rs}
RLON LONX LON {rs}

* differential current into the loads, and common-mode current into SP and SN
IDP 0 BBP dc 0 ac {iac}
IDN BBN 0 dc 0 ac {iac}
ICP 0 xmix.sp dc 0 ac {icm}
ICN 0 xmix.sn dc 0 ac {icm}
RHOLD xmix.pg PGH {rhold}
VHOLD PGH 0 dc {pgdc}

XMIX VDD 0 RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL mixer_core
XBIAS VDD 0 CAL TEST BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE bias

.include include/idle.sp

* preamp input caps and channel filter
CFP BBP 0 3p
CFN BBN 0 3p

* SP and SN held at their own levels for the transconductor's own a2
.param spdc=0 rsphold=1e15
RSPH xmix.sp SPH {rsphold}
RSNH xmix.sn SNH {rsphold}
VSPH SPH 0 dc {spdc}
VSNH SNH 0 dc {spdc}

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
let sp_v = (v(xmix.sp) + v(xmix.sn))/2
let pg_v = v(xmix.pg)
echo "sp_v = $&sp_v"
echo "pg_v = $&pg_v"
set sp_level = $&sp_v
set pg_level = $&pg_v

* transconductor's own a2, by the second difference of the held SP current: each gate takes half
* of the differential input, and the switch and PMOS currents stay put
alterparam spdc = $sp_level
alterparam rsphold = 1m
alterparam pgdc = $pg_level
alterparam rhold = 1m
reset
dc vrf -20m 20m 20m
let a2_own = 2*(i(vsph)[0] + i(vsph)[2] - 2*i(vsph)[1])/(20m)^2
let gm_own = abs(i(vsph)[2] - i(vsph)[0])/20m
echo "a2_own = $&a2_own"
echo "gm_own = $&gm_own"
alterparam rsphold = 1e15
alterparam rhold = 1e15

* in-phase current at 2.14 GHz per volt at the pins, by the load's own transimpedance there
alterparam rfac = 1
reset
ac lin 1 2.14e9 2.14e9
let vd_rf = v(bbp) - v(bbn)
let vpin_rf = v(pind)
alterparam rfac = 0
alterparam iac = 1
reset
ac lin 1 2.14e9 2.14e9
let y_sw = ac1.vd_rf/((v(bbp) - v(bbn))*ac1.vpin_rf)
let y_in = abs(real(y_sw))
let y_mag = abs(y_sw)
echo "y_in = $&y_in"
echo "y_mag = $&y_mag"

* baseband load: resistance and capacitance of the differential output
ac dec 1 1e3 1e6
let zdd = v(bbp) - v(bbn)
let r_dd = real(zdd[0])
let c_dd = imag(1/zdd[3])/(2*pi*1e6)
echo "r_dd = $&r_dd"
echo "c_dd = $&c_dd"

* common mode from SP/SN to the loads, closed, then PG held at its own level, 1 to 25 MHz
alterparam iac = 0
alterparam icm = 1
reset
ac lin 25 1e6 25e6
let zc = (v(bbp) + v(bbn))/2
let z_closed_1m = abs(zc[0])
let z_closed_25m = abs(zc[24])
echo "z_closed_1m = $&z_closed_1m"
echo "z_closed_25m = $&z_closed_25m"
alterparam pgdc = $pg_level
alterparam rhold = 1m
reset
ac lin 25 1e6 25e6
let zh = (v(bbp) + v(bbn))/2
let z_held_1m = abs(zh[0])
let z_held_25m = abs(zh[24])
echo "z_held_1m = $&z_held_1m"
echo "z_held_25m = $&z_held_25m"
.endc
.end
