* comparator rig: preamp and latch on ideal load nodes, through the calibration's bit sequence
* supply
* The preamp and the latch have their own ammeters so the idle current is the preamp's alone.
VDD vdd 0 {vdd}
VMP vdd vddp 0
VML vdd vddl 0

* load nodes
* With TEST high the legs' 100 uA each pull both loads down by 100 uA times R0, and BBP falls by
* vd/2 more and BBN by vd/2 less, so vd > 0 means BBP below BBN and CMP must go high. The step is
* taken from an rppd copy of R0 at code 32 (400 ohm top segment with 32 units across it, and the
* 2160 ohm lower segment), so that it follows the corner. Each node is R0 with CL and the 1.5 pF
* of switch and trim parasitics, ideal so that the loads add no offset of their own.
ISTEP rstep 0 100u
XRST vdd rtop 0 rppd w=4u l=5.9u b=0
XRSH vdd rtop 0 rppd w=16u l=37.53u b=0
XRSB rtop rstep 0 rppd w=4u l=33.0u b=0
BSP srcp 0 V = {vdd - 0.02} - v(tst)*(v(vdd) - v(rstep) + v(vd)/2)
BSN srcn 0 V = {vdd - 0.02} - v(tst)*(v(vdd) - v(rstep) - v(vd)/2)
RSP srcp bbp 2.4k
RSN srcn bbn 2.4k
CBP bbp 0 9p
CBN bbn 0 9p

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

* The preamp's gates and outputs float until the first AZ. With the larger latch pair the
* operating point failed for some samples at ss_cold, so they start at 0 V as at power-up.
.ic v(outp)=0 v(outn)=0 v(xpre.gp)=0 v(xpre.gn)=0 v(xpre.hp)=0 v(xpre.hn)=0
