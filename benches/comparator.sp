Huenull comparator: preamp and latch through the calibration's bit sequence

* supply
* The preamp and the latch have their own ammeters so the idle current is the preamp's alone.
VDD vdd 0 {vdd}
VMP vdd vddp 0
VML vdd vddl 0

* load nodes
* BBP falls by 0.12 V + vd/2 and BBN by 0.12 V - vd/2 while TEST is high, so vd > 0 means
* BBP below BBN and CMP must go high. Each node is the load's 1.2 kohm and 16 pF.
BSP srcp 0 V = {vdd - 0.02} - v(tst)*(0.12 + v(vd)/2)
BSN srcn 0 V = {vdd - 0.02} - v(tst)*(0.12 - v(vd)/2)
RSP srcp bbp 1.2k
RSN srcn bbn 1.2k
CBP bbp 0 16p
CBN bbn 0 16p

* differential step
* -3 mV sets CMP low, then +0.3 mV and -0.3 mV, then a ramp of +-1.5 mV for the offset
VVD vd 0 PWL(0 -3m 710n -3m 711n 0.3m 1110n 0.3m 1111n -0.3m 1510n -0.3m 1511n -1.5m
+ 1850n -1.5m 4850n 1.5m 7850n -1.5m)

* test step
* three bits of 3 cycles each, then one long step under the ramp
VTB tsa 0 PULSE(0 1 500n 1n 1n 194n 400n 3)
VTR tsb tsa PULSE(0 1 1700n 1n 1n 10u 20u 1)
RTS tsb tst 100
CTS tst 0 1p

* calibration controls
* 20 MHz clock: AZ for 4 cycles, TEST for 3, then a half-cycle strobe. The first AZ starts
* with CAL, 4 cycles early, because the preamp's reference starts from 0 V.
VCAL cals 0 PULSE(0 {vdd} 100n 1n 1n 10u 20u 1)
VAZF aza 0 PULSE(0 {vdd} 100n 1n 1n 399n 20u 1)
VAZ azs aza PULSE(0 {vdd} 700n 1n 1n 199n 400n 3)
VSTB stba 0 PULSE(0 {vdd} 650n 1n 1n 24n 400n 3)
VSTR stbs stba PULSE(0 {vdd} 1850n 1n 1n 24n 50n 120)
RCAL cals cal 100
RAZ azs az 100
RSTB stbs strobe 100

* bias cell current
IBP 0 ibpre PULSE(0 20u 100n 1n 1n 10u 20u 1)

* comparator
XPRE vddp 0 bbp bbn outp outn az cal ibpre preamp
XLAT vddl 0 outp outn strobe cmp latch

* logic input
CWIRE cmp 0 5f
ACMP [cmp] [cmpd] adc_cmp
.model adc_cmp adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(bbp) v(bbn) v(outp) v(outn) v(cmp) v(strobe) i(vmp)
tran 0.1n 7900n 0 1n

let half = 0.5*v(vdd)[0]

* idle supply
meas tran imp_idle avg i(vmp) from=40n to=95n
let preamp_idle_ua = 1e6*imp_idle
print preamp_idle_ua

* decisions
* CMP is read once it holds, just before the next strobe
meas tran cmp_start find v(cmp) at=1040n
meas tran cmp_pos find v(cmp) at=1440n
meas tran cmp_neg find v(cmp) at=1840n
let decision_start = cmp_start gt half
let decision_pos = cmp_pos gt half
let decision_neg = cmp_neg gt half
print decision_start decision_pos decision_neg

* latch delay
meas tran delay_rise trig v(strobe) val=$&half td=1040n rise=1 targ v(cmp) val=$&half td=1040n rise=1
meas tran delay_fall trig v(strobe) val=$&half td=1440n rise=1 targ v(cmp) val=$&half td=1440n fall=1
let latch_delay_ns = 1e9*delay_rise
if delay_fall > delay_rise
  let latch_delay_ns = 1e9*delay_fall
end
print latch_delay_ns

* preamp gain
* taken on the ramp 1 ns before strobes, with the latch in reset
let vin = v(bbp) - v(bbn)
let vout = v(outp) - v(outn)
meas tran vin_1 find vin at=2349n
meas tran vin_2 find vin at=4349n
meas tran vout_1 find vout at=2349n
meas tran vout_2 find vout at=4349n
let preamp_gain = (vout_2 - vout_1)/(vin_2 - vin_1)
print preamp_gain

* offset
* The flips on the rising and the falling ramp are averaged, which cancels the lag of the
* input RC.
let vd_in = v(bbn) - v(bbp)
meas tran t_up when v(cmp)=$&half td=1850n rise=1
meas tran t_down when v(cmp)=$&half td=4850n fall=1
meas tran vd_up find vd_in at=t_up
meas tran vd_down find vd_in at=t_down
let offset_mv = 1e3*(vd_up + vd_down)/2
let hysteresis_mv = 1e3*(vd_up - vd_down)
print offset_mv hysteresis_mv
.endc
.end
