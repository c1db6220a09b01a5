Huenull two-tone IM2 after calibration, the logic's search first and then the LO running at the code found

* Two runs of one deck. With search=1 the supply ramps and the logic trims the loads at park, as in
* the calibration bench, with a 1 ns largest step. The deck is then reset with search=0 and the code
* found on the T pins through 1 kohm, and the LO and two RF tones run at 8 ps. The sample's mismatch
* is kept across the reset.
.param search=1 trim=32 code=-1
.param flo=2.14e9 tlo={1/flo} tedge=50p vlo=0.3 rs=50
.param tpeak={tedge/2 + tlo/4}

* Tones 100 and 102 MHz above the LO land far outside the baseband, and only their product is read,
* over one period of it after w_from. The tones then stop, and an in-phase tone at the LO frequency,
* flipped halfway, gives the conversion gain. Each tone is 10.65 mV at the source so that the pins
* see 10 mV, since the gates' capacitance against 50 ohm per side leaves 94 % of it there at 2.24 GHz.
* The in-phase tone starts 1 ns after the window, because its output step, once half a nanosecond of
* it fell inside the window, read as 2.5 % of the product.
.param atone=10.65m fa=2.24e9 fb=2.242e9 ain=10m
.param w_from=150n w_to={w_from + 1/(fb - fa)} ton={w_to + 1n} tflip={ton + 120n} tstop={tflip + 120n}
.csparam code_forced={code}
.csparam tone_a_hz={fa}
.csparam tone_b_hz={fb}
.csparam window_from={w_from}
.csparam window_to={w_to}
.csparam tone_off={ton}
.csparam tone_flip={tflip}
.csparam run_end={tstop}

.if (search == 1)

* supply ramp, logic and LO parked by it
VSUP VDD 0 PWL(0 0 0.2u {vdd})
.include include/logic.sp
VPARK PARK_L PARK 0
BLOP LOPX 0 V = v(VBLO) + {vlo}*(1 - v(PARK)/{vdd})
BLON LONX 0 V = v(VBLO) - {vlo}*(1 - v(PARK)/{vdd})
RLOP LOPX LOP {rs}
RLON LONX LON {rs}
ERFP RFPX 0 VBGM 0 1
ERFN RFNX 0 VBGM 0 1
RRFP RFPX RFP {rs}
RRFN RFNX RFN {rs}
CWCMP CMP 0 5f

.else

VSUP VDD 0 {vdd}

* RF from 50 ohm per side at VBGM
VTA TA 0 SIN(0 1 {fa})
VTB TB 0 SIN(0 1 {fb})
VTONE TONE 0 SIN(0 1 {flo} 0 0 {90 - 360*flo*tpeak})
VGATE GATE 0 PWL(0 1 {ton - 0.5n} 1 {ton + 0.5n} 0)
VPOL POL 0 PWL(0 0 {ton - 0.5n} 0 {ton + 0.5n} 1 {tflip - 0.5n} 1 {tflip + 0.5n} -1)
BRF RFD 0 V = {atone}*v(GATE)*(v(TA) + v(TB)) + {ain}*v(POL)*v(TONE)
ERFP RFPS 0 VBGM 0 1
ERFN RFNS 0 VBGM 0 1
ERFPD RFPX RFPS RFD 0 0.5
ERFND RFNX RFNS RFD 0 -0.5
RRFP RFPX RFP {rs}
RRFN RFNX RFN {rs}

* LO 0.3 V peak per side around VBLO, 50 ohm per side
ELOP LOPS 0 VBLO 0 1
ELON LONS 0 VBLO 0 1
VLOP LOPX LOPS PULSE({-vlo} {vlo} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
VLON LONX LONS PULSE({vlo} {-vlo} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
RLOP LOPX LOP {rs}
RLON LONX LON {rs}

* code bits through 1 kohm, as from the logic's buffers, and the calibration idle
VT0 T0S 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
VT1 T1S 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
VT2 T2S 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
VT3 T3S 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
VT4 T4S 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
VT5 T5S 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
RT0 T0S T0 1k
RT1 T1S T1 1k
RT2 T2S T2 1k
RT3 T3S T3 1k
RT4 T4S T4 1k
RT5 T5S T5 1k
RCAL CAL 0 1k
RTEST TEST 0 1k
RPARK PARK 0 1k
RAZ AZ 0 1k
RSTROBE STROBE 0 1k
CCMP CMP 0 5f

.endif

* channel filter input
CFP BBP 0 0.5p
CFN BBN 0 0.5p

.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

* differential and common-mode probes
EOUT OUTD 0 BBP BBN 1
ECM CM 0 VOL='(v(BBP) + v(BBN))/2'
EPIN PIND 0 RFP RFN 1

.options method=gear reltol=1e-4

.control
set num_threads=1

* search at park
save v(VDD) v(START) v(DONE) v(CLK) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)
tran 100p 5.4u 0 1n uic
let period_s = 50n
.include include/cycles.sp
let code = final_code
print code

* The code is read from the T pins' logic levels, and a forced one (0 to 63) stands in for it in
* the records' runs.
set trim_code = $&code
if (const.code_forced >= 0)
  set trim_code = $&const.code_forced
  echo "note: code $trim_code forced in place of the code found"
end
alterparam search = 0
alterparam trim = $trim_code
reset

* LO and tones at the code
save v(VDD) v(outd) v(cm) v(pind) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)
tran 1p $&const.run_end 0 8p

let last = length(time) - 1
let threshold = v(VDD)[last]/2
let applied = 32*(v(T5)[last] gt threshold) + 16*(v(T4)[last] gt threshold) + 8*(v(T3)[last] gt threshold)
+ + 4*(v(T2)[last] gt threshold) + 2*(v(T1)[last] gt threshold) + (v(T0)[last] gt threshold)
if applied ne $trim_code
  echo "Error: code $&applied on the T pins, not $trim_code"
end

* in-phase conversion gain from the two polarities, after the tones
let g_pos_from = const.tone_flip - 15n
let g_pos_to = const.tone_flip - 1n
let g_neg_from = const.run_end - 15n
let g_neg_to = const.run_end - 1n
let g_pin_from = const.tone_off + 50n
meas tran vout_pos avg v(outd) from=$&g_pos_from to=$&g_pos_to
meas tran vout_neg avg v(outd) from=$&g_neg_from to=$&g_neg_to
meas tran rf_pp pp v(pind) from=$&g_pin_from to=$&g_pos_to
let gain = abs(vout_pos - vout_neg)/rf_pp
let gain_db = 20*log10(gain)
print gain_db

let outd = v(outd)
let cm = v(cm)
let pind = v(pind)
set f_a = $&const.tone_a_hz
set f_b = $&const.tone_b_hz
set w_from = $&const.window_from
set w_to = $&const.window_to
.include include/two_tone_measure.sp
wrdata two_tone.dat v(outd) v(cm)
.endc
.end
