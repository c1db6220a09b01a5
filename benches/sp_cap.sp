Huenull sp_cap: capacitance on SP and on SN of the drawn core at 100 MHz, the other nodes held at their DC levels

* Port levels at tt from the whole circuit's operating point (bias cell's VBGM, VBLO, VREFS and
* VREFO; 10 uA into IBCM; trim code 32; static LO, PARK and CAL low). A free copy of the core finds SP, SN, PG and
* the baseband nodes; the measured copy has them held there, and SP (then SN) carries 1 V of AC.
.param vbgm=0.548 vblo=0.685 vrefs=0.353 vrefo=0.709 vlo=0.3

VSUP VDD 0 {vdd}
VRFP RFP 0 {vbgm}
VRFN RFN 0 {vbgm}
VLOP LOP 0 {vblo+vlo}
VLON LON 0 {vblo-vlo}
VREF VREFS 0 {vrefs}
VREO VREFO 0 {vrefo}
VPARK PARK 0 0
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
VT5 T5 0 {vdd}
VCAL CAL 0 0

XFREE VDD 0 RFP RFN LOP LON BBPF BBNF T0 T1 T2 T3 T4 T5 VREFS VREFO IBF PARK CAL mixer_core
IBF IBF 0 10u

XDUT VDD 0 RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBD PARK CAL mixer_core
IBD IBD 0 10u
VBBP BBP 0 1.0
VBBN BBN 0 1.0
VSP xdut.sp 0 dc 0.34 ac 1
VSN xdut.sn 0 dc 0.34 ac 0
VPG xdut.pg 0 dc 0.47 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let vsp0 = v(xfree.sp)
let vsn0 = v(xfree.sn)
let vpg0 = v(xfree.pg)
let vbbp0 = v(bbpf)
let vbbn0 = v(bbnf)
print vsp0 vsn0 vpg0 vbbp0 vbbn0
alter vsp dc = vsp0
alter vsn dc = vsn0
alter vpg dc = vpg0
alter vbbp dc = vbbp0
alter vbbn dc = vbbn0
ac lin 1 100meg 100meg
let sp_ff = 1e15*imag(-i(vsp))/(2*pi*real(frequency))
echo "sp_ff = $&sp_ff"
alter vsp acmag = 0
alter vsn acmag = 1
ac lin 1 100meg 100meg
let sn_ff = 1e15*imag(-i(vsn))/(2*pi*real(frequency))
echo "sn_ff = $&sn_ff"
let cap_ff = sn_ff
if ac1.sp_ff > sn_ff
  let cap_ff = ac1.sp_ff
end
echo "cap_ff = $&cap_ff"
.endc
.end
