Huenull conversion gain: in-phase RF tone at the LO frequency, polarity flipped at 200 ns

VSUP VDD 0 {vdd}
.include include/drive_running.sp
.include include/idle.sp
.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(outd) v(pind) i(vsup)
tran 1p 400n 0 4p
.include include/gain_measure.sp
meas tran supply_a avg i(vsup) from=100n to=190n
.endc
.end
