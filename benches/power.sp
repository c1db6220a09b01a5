Huenull supply power with the LO running and the comparator idle

VSUP VDD 0 {vdd}
.include include/drive_running.sp
.include include/idle.sp
.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

* no tone, so the supply current is the bias and the LO's switching alone
.param arf=0
.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vsup) v(vdd)
tran 1p 200n 0 8p
* 100 ns is 214 whole LO periods
let supply_v = v(vdd)[0]
let w_from = 100n
let w_to = 200n
.include include/power_measure.sp
.endc
.end
