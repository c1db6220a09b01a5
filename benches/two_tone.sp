Huenull two-tone IM2 at 1 MHz with the LO running, at a trim code given by a parameter

* Two tones 100 and 101 MHz above the LO land far outside the baseband, so only their 1 MHz
* product is read, over 0.5 to 1.5 us. The tones then stop, and an in-phase tone at the LO
* frequency, flipped at 1.7 us, gives the conversion gain as the gain bench does. Each tone is
* 10.65 mV at the source so that the pins see 10 mV, since the gates' capacitance against 50 ohm
* per side leaves 94 % of it there at 2.24 GHz.
.param code=32
.param flo=2.14e9 tlo={1/flo} tedge=50p vlo=0.3 rs=50
.param tpeak={tedge/2 + tlo/4}
.param atone=10.65m fa=2.24e9 fb=2.241e9 ain=10m ton=1.5u tflip=1.7u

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

* trim code bits through 1 kohm, as from the logic's buffers
VT0 T0S 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VT1 T1S 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT2 T2S 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VT3 T3S 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VT4 T4S 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VT5 T5S 0 {vdd*(floor(code/32) - 2*floor(code/64))}
RT0 T0S T0 1k
RT1 T1S T1 1k
RT2 T2S T2 1k
RT3 T3S T3 1k
RT4 T4S T4 1k
RT5 T5S T5 1k
VCODE CODE 0 {code}
RCODE CODE 0 1meg

* calibration idle
RCAL CAL 0 1k
RTEST TEST 0 1k
RPARK PARK 0 1k
RAZ AZ 0 1k
RSTROBE STROBE 0 1k

* channel filter input and comparator output load
CFP BBP 0 0.5p
CFN BBN 0 0.5p
CCMP CMP 0 5f

.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull

* differential and common-mode probes
EOUT OUTD 0 BBP BBN 1
ECM CM 0 VOL='(v(BBP) + v(BBN))/2'
EPIN PIND 0 RFP RFN 1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(outd) v(cm) v(pind) v(code)
tran 1p 1.9u 0 8p

* the code must be one of the six bits' 64
let trim_code = v(code)[0]
if (trim_code < 0) | (trim_code > 63) | (trim_code - floor(trim_code) > 0)
  echo "Error: trim code $&trim_code is not one of 0 to 63"
end
print trim_code

* in-phase conversion gain from the two polarities, after the tones
meas tran vout_pos avg v(outd) from=1.67u to=1.699u
meas tran vout_neg avg v(outd) from=1.87u to=1.899u
meas tran rf_pp pp v(pind) from=1.55u to=1.69u
let gain = abs(vout_pos - vout_neg)/rf_pp
let gain_db = 20*log10(gain)
print gain_db

let outd = v(outd)
let cm = v(cm)
let pind = v(pind)
set f_a = 2.24e9
set f_b = 2.241e9
set w_from = 500n
set w_to = 1500n
.include include/two_tone_measure.sp
wrdata two_tone.dat v(outd) v(cm)
.endc
.end
