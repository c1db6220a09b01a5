Huenull start-up calibration with the logic in the loop, load imbalance before and after trim

* The supply ramps up from zero, as at power-up, which also spares the operating point that
* the bias cell's start-up circuits make hard to find at ss_cold.
VSUP VDD 0 PWL(0 0 0.2u {vdd})
.include include/logic.sp

* RF driver at VBGM, 50 ohm per side, with a 1 MHz common-mode tone for the operating phases
VRFCM RFCM 0 PWL(0 0 7.7u 0 7.71u 1)
BRFCM RFCMS 0 V = 1m*v(RFCM)*sin(2*pi*1e6*time)
ERFP RFP_S 0 VOL='v(VBGM) + v(RFCMS)'
ERFN RFN_S 0 VOL='v(VBGM) + v(RFCMS)'
RRFP RFP_S RFP 50
RRFN RFN_S RFN 50

* system park: the logic's PARK, or the bench's HOLD before the calibration and after it, so that the
* loads are seen alone with the test current at both times; the kit's OR gate stands for the controller
VHOLD HOLDS 0 PWL(0 0 0.3u 0 0.31u {vdd} 2.1u {vdd} 2.11u 0 5.4u 0 5.41u {vdd} 7.5u {vdd} 7.51u 0)
RHOLD HOLDS HOLD 100
XOR PARK PARK_L HOLD VDD 0 sg13g2_or2_2
CWPARKS PARK 0 20f

* LO buffer model: static, or both outputs at VBLO while PARK is high, 50 ohm per side. Its polarity
* flips at 9.5 us for the second operating phase.
VPOL LOPOL 0 PWL(0 1 9.5u 1 9.51u -1)
BLOP LOPX 0 V = v(VBLO) + 0.3*v(LOPOL)*(1 - v(PARK)/{vdd})
BLON LONX 0 V = v(VBLO) - 0.3*v(LOPOL)*(1 - v(PARK)/{vdd})
RLOP LOPX LOP 50
RLON LONX LON 50

* 1 MHz common-mode test current into the load nodes, on in the parked windows
.param icm=10u fcm=1e6
VENV ENV 0 PWL(0 0 0.5u 0 0.51u 1 2.1u 1 2.11u 0 5.6u 0 5.61u 1 7.4u 1 7.41u 0)
BICMP 0 BBP I = {icm}*v(ENV)*sin(2*pi*{fcm}*time)
BICMN 0 BBN I = {icm}*v(ENV)*sin(2*pi*{fcm}*time)

* channel filter input
CFP BBP 0 0.5p
CFN BBN 0 0.5p

.include ../cells/huenull.spice
XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP huenull
CWCMP CMP 0 5f

.options method=gear reltol=1e-4

.control
set num_threads=1
* The logic's XSPICE bridges make ngspice cut trtol to 1 for the whole circuit, and xtrtol puts
* back the default of 7 that the other benches run with.
set xtrtol=7

* The logic's clock stops 65 cycles after the edge that takes START, because each of its edges cuts
* the time step, and after the search the logic only holds its outputs. A search that has not ended
* by then leaves DONE low, so that the cycles measure fails.
let supply_levels = @vsup[coeffs]
let clock_high = supply_levels[3]
alter @vclk[pulse] = [ 0 $&clock_high 25n 1n 1n 24n 50n 110 ]

save v(VDD) v(bbp) v(bbn) v(START) v(DONE) v(CLK) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)
tran 100p 11.5u 0 2n uic

* loads alone, parked, before and after the calibration
let vd = v(bbp) - v(bbn)
let vc = (v(bbp) + v(bbn))/2
let fcm = 1e6
let w_from = 1u
let w_to = 2u
.include include/imbalance.sp
let imbalance_untrimmed_db = imbalance
let imbalance_untrimmed_pct = imbalance_pct
let w_from = 6.4u
let w_to = 7.4u
.include include/imbalance.sp
let imbalance_db = imbalance
let imbalance_trimmed_pct = imbalance_pct
print imbalance_untrimmed_db imbalance_db imbalance_untrimmed_pct imbalance_trimmed_pct

* operating conversion of a common-mode current at SP/SN, made by the RF common-mode tone, at the
* two static-LO polarities
let wa_from = 8.5u
let wa_to = 9.5u
let wb_from = 10.5u
let wb_to = 11.5u
.include include/conversion.sp

let period_s = 50n
.include include/cycles.sp
.endc
.end
