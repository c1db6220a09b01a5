Huenull supply power with the LO running and the comparator idle

VSUP VDD 0 {vdd}
.include include/drive_running.sp
.include include/idle.sp
.include ../cells/mixer.spice
.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE CMP huenull

* no tone, so only the bias and the LO reach the supply
.param arf=0
.options method=gear reltol=1e-4
.save i(vsup)
.tran 1p 200n 0 2p
.meas tran supply_a avg i(vsup) from=100n to=200n
.meas tran power_mw param='-1000*supply_a*vdd'
.end
