Huenull baseband bandwidth: .ac from the RF pins with static LO

.param park=0
VSUP VDD 0 {vdd}
VRFD RFD 0 dc 0 ac 1
.include include/drive.sp
.include include/idle.sp
.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

.control
set num_threads=1
ac dec 50 10e3 1e9
let out = mag(v(bbp) - v(bbn))
let outdb = db(out)
meas ac static_gain_db find outdb at=10e3
.include include/f3db.sp

* response for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata baseband.dat out
.endc
.end
