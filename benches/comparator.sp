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
* -3 mV sets CMP low, then vtrial (+0.3 mV) and -0.3 mV. The offset search reruns the first
* two bits with other values of vtrial.
.param vtrial=0.3m
VVD vd 0 PWL(0 -3m 710n -3m 711n {vtrial} 1110n {vtrial} 1111n -0.3m)

* test step
VTB tsa 0 PULSE(0 1 500n 1n 1n 194n 400n 3)
RTS tsa tst 100
CTS tst 0 1p

* calibration controls
* 20 MHz clock: AZ for 4 cycles, TEST for 3, then a half-cycle strobe. The first AZ starts
* with CAL, 4 cycles early, because the preamp's reference starts from 0 V.
VCAL cals 0 PULSE(0 {vdd} 100n 1n 1n 10u 20u 1)
VAZF aza 0 PULSE(0 {vdd} 100n 1n 1n 399n 20u 1)
VAZ azs aza PULSE(0 {vdd} 700n 1n 1n 199n 400n 2)
VSTB stbs 0 PULSE(0 {vdd} 650n 1n 1n 24n 400n 3)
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

* The hold latch starts with CMP high. Left alone, the operating point leaves it metastable.
.ic v(xlat.q)={vdd} v(xlat.qb)=0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(bbp) v(bbn) v(outp) v(outn) v(cmp) v(strobe) i(vmp)
tran 0.1n 1850n 0 1n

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
let decision_errors = (1 - decision_pos) + decision_neg
print decision_start decision_pos decision_neg decision_errors

* latch delay
* from the strobe of the first bit that changes CMP (normally the -3 mV bit, which the
* initial condition below sets up)
meas tran strobe_0 when v(strobe)=$&half rise=1
meas tran strobe_1 when v(strobe)=$&half rise=2
meas tran strobe_2 when v(strobe)=$&half rise=3
meas tran cmp_edge when v(cmp)=$&half td=600n cross=1
let latch_delay_ns = 1e9*(cmp_edge - strobe_0)
if cmp_edge > strobe_1
  let latch_delay_ns = 1e9*(cmp_edge - strobe_1)
end
if cmp_edge > strobe_2
  let latch_delay_ns = 1e9*(cmp_edge - strobe_2)
end
print latch_delay_ns

* preamp gain
* from the +0.3 mV and -0.3 mV bits, 1 ns before their strobes
let vin = v(bbp) - v(bbn)
let vout = v(outp) - v(outn)
meas tran vin_pos find vin at=1049n
meas tran vin_neg find vin at=1449n
meas tran vout_pos find vout at=1049n
meas tran vout_neg find vout at=1449n
let preamp_gain = (vout_neg - vout_pos)/(vin_neg - vin_pos)
print preamp_gain

* offset search
* Seven single-shot decisions of the second bit, each after its own AZ, bisect +-1.6 mV.
* The bounds are kept as shell variables because every tran opens a new plot.
set lower = -1.6e-3
set upper = 1.6e-3
repeat 7
  let middle = ($lower + $upper)/2
  set trial = $&middle
  alterparam vtrial = $trial
  reset
  tran 0.1n 1100n 0 1n
  meas tran cmp_trial find v(cmp) at=1090n
  if cmp_trial > 0.5*v(vdd)[0]
    set upper = $trial
  else
    set lower = $trial
  end
end
let offset_mv = 1e3*($lower + $upper)/2
print offset_mv
.endc
.end
