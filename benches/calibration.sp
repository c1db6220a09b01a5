Huenull start-up calibration with the logic in the loop, load imbalance before and after trim

* The supply ramps up from zero, as at power-up, which also spares the operating point that
* the bias cell's start-up circuits make hard to find at ss_cold.
VSUP VDD 0 PWL(0 0 0.2u {vdd})
.include include/logic.sp

* RF driver at VBGM, 50 ohm per side
ERFP RFP_S 0 VBGM 0 1
ERFN RFN_S 0 VBGM 0 1
RRFP RFP_S RFP 50
RRFN RFN_S RFN 50

* LO buffer model: static, or both outputs at VBLO while PARK is high, 50 ohm per side.
* The bench parks it once more after 7.2 us, to see the loads alone.
VHOLD HOLD 0 PWL(0 0 7.2u 0 7.21u 1)
BLOP LOPX 0 V = v(VBLO) + 0.3*(1 - max(v(PARK)/{vdd}, v(HOLD)))
BLON LONX 0 V = v(VBLO) - 0.3*(1 - max(v(PARK)/{vdd}, v(HOLD)))
RLOP LOPX LOP 50
RLON LONX LON 50

* 1 MHz common-mode test current into the load nodes, on before and after the calibration
.param icm=10u fcm=1e6
VENV ENV 0 PWL(0 1 2.1u 1 2.11u 0 5.0u 0 5.01u 1)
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
save v(VDD) v(bbp) v(bbn) v(START) v(DONE) v(CLK) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)
tran 100p 9.2u 0 1n uic

* imbalance at 1 MHz over one period: static LO before and after the calibration, then parked
let vd = v(bbp) - v(bbn)
let vc = (v(bbp) + v(bbn))/2
let fcm = 1e6
let w_from = 1u
let w_to = 2u
.include include/imbalance.sp
let imbalance_untrimmed_db = imbalance
let w_from = 6.2u
let w_to = 7.2u
.include include/imbalance.sp
let imbalance_db = imbalance
let w_from = 8.2u
let w_to = 9.2u
.include include/imbalance.sp
let imbalance_loads_db = imbalance
print imbalance_untrimmed_db imbalance_db imbalance_loads_db

let period_s = 50n
.include include/cycles.sp
.endc
.end
