Huenull input-referred noise: .noise with static LO, referred by the conversion gain transient

VSUP VDD 0 {vdd}
.include include/drive_running.sp
.include include/idle.sp
.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

* the RF source is made noiseless, so that only the IP's own noise is referred to the pins
.param rnoisy=0
.options method=gear reltol=1e-4

.control
set num_threads=1
* ngspice has no periodic noise analysis, so this is the static-LO estimate, without LO noise folding.
noise v(bbp,bbn) vnz dec 20 10k 1.92meg 1
setplot noise2
let onoise_mean = onoise_total/sqrt(1.92e6 - 10e3)
print onoise_total onoise_mean

* every device's integrated output noise, the loads' and trim's rppd among them, for the record
print all
setplot noise1
print onoise_spectrum[0]
save v(outd) v(pind)
tran 1p 400n 0 8p
.include include/gain_measure.sp
let gain_lin = 10^(gain_db/20)
let vn_mean_nv = 1e9*noise2.onoise_mean/gain_lin
print vn_mean_nv
.endc
.end
