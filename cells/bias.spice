* Huenull bias cell
.subckt bias VDD VSS CAL TEST BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE

* constant-gm loop
* XMA1 is the transconductor replica, so its gm tracks 1/RSA and gm R0 holds over corners.
* 62.5 uA, 1/24 of the 1.5 mA side current
XPA1 VBGM PGA VDD VDD sg13_lv_pmos w=16u l=1u ng=16 as=3.19p ad=3.19p ps=7.38u pd=7.38u
* 0.2 V drop puts the replica drain near VREFS, like the real pair
XRG VBGM DG VSS rppd w=1u l=12.31u b=0
* one finger of the transconductor device
XMA1 DG VBGM VSS VSS sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=3.68u pd=3.68u
* an eighth of the current in twice the width, a density ratio of 16
* two 11.1 kohm units in series set 62.5 uA in XMA1 at tt
XMA2 PGA VBGM SA VSS sg13_lv_nmos w=6u l=0.2u ng=2 as=1.59p ad=1.59p ps=4.06u pd=4.06u
XRSA1 SA SB VSS rppd w=2u l=85.38u b=0
XRSA2 SB VSS VSS rppd w=2u l=85.38u b=0
* 3.9 uA a finger, the unit of every PGA copy
XPA2 PGA PGA VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.53p ad=0.53p ps=2.06u pd=2.06u
* 2 pF keeps VBGM quiet against the replica's 5 kohm
XCG VBGM VSS cap_cmim w=36.5u l=36.5u

* threshold loop
* VGS across RC makes a current that falls with temperature
XMC1 CC CB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
* wide follower for headroom at ss_cold
XMC2 PGC CC CB VSS sg13_lv_nmos w=16u l=1u ng=4 as=3.64p ad=3.64p ps=5.82u pd=5.82u
* 69 kohm sets 5.2 uA at tt
XRC CB VSS VSS rppd w=1u l=265.4u b=0
* 1.3 uA a finger, the unit of every PGC copy
XPC1 CC PGC VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=0.91p ad=0.91p ps=2.82u pd=2.82u
XPC2 PGC PGC VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=0.91p ad=0.91p ps=2.82u pd=2.82u

* start-up
* The weak long pull-ups hold SUA and SUC high until the loops carry current.
* XSKC feeds CB rather than VSS, because pulling PGC to VSS leaves XMC2 without drain voltage and the loop stays off.
* 0.15/20 for 0.3 uA at tt, since SUA and SUC only drive a kick gate
XSUA SUA VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.83u pd=0.83u
XSDA SUA VBGM VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
XSKA PGA SUA VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
XSUC SUC VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.83u pd=0.83u
* wide, since CB is only 0.28 V at ff_hot
XSDC SUC CB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=1.82p ad=1.82p ps=3.82u pd=3.82u
XSKC PGC SUC CB VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* switch replica
* 5 constant-gm and 14 threshold fingers make 37.5 uA with little net drift
XPZA VBLO PGA VDD VDD sg13_lv_pmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=3.2u pd=3.2u
XPZC VBLO PGC VDD VDD sg13_lv_pmos w=14u l=1u ng=14 as=2.81p ad=2.81p ps=6.62u pd=6.62u
* half a finger of a switch, 1/8 of its 0.30 mA
XMZ VBLO VBLO SZ VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2.28 kohm puts its source 0.3 V below VREFS less the body effect that a lower source brings,
* so that VBLO is VREFS + VGS - 0.3 V without a node above VBLO + 0.3 V
XRZ SZ VSS VSS rppd w=1u l=8.769u b=0
XCZ VBLO VSS cap_cmim w=25.8u l=25.8u

* common-mode reference
XPVA VREFS PGA VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
XPVC VREFS PGC VDD VDD sg13_lv_pmos w=3u l=1u ng=3 as=0.72p ad=0.72p ps=2.44u pd=2.44u
* 7.7 uA into 45.3 kohm gives 0.35 V, with one constant-gm finger against three threshold fingers
XRV VREFS VSS VSS rppd w=1u l=174.2u b=0
XCV VREFS VSS cap_cmim w=25.8u l=25.8u

* load-drop reference
* one constant-gm and three threshold fingers, the mix that makes VREFS flat, so that the drop across
* the rppd replica is flat over temperature and tracks R0 over the passive corners
XPOA IRO PGA VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
XPOC IRO PGC VDD VDD sg13_lv_pmos w=3u l=1u ng=3 as=0.72p ad=0.72p ps=2.44u pd=2.44u
* twice the mirror's width, so that the mirror and the rppd carry about 5 uA
XNOD IRO IRO VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=3.82u pd=3.82u
XNOO VREFO IRO VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=3.06u pd=3.06u
* 49.9 kohm drops 0.42 V at tt and 0.39 V at ss_cold with the mix and the error amplifier's reference
* divider, which keeps the on switch 150 mV above VDSAT at ss_cold
XRO VDD VREFO VSS rppd w=1u l=193.8u b=0
XCO VREFO VDD cap_cmim w=25.8u l=25.8u

* error amplifier tail
* twice XMC1 at the same VGS for 10 uA
XMCM IBCM CB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=3.06u pd=3.06u

* preamplifier current
XIN1 CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
XIP1 CALB CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
* 20 uA from 16 threshold fingers
XPPR PPR PGC VDD VDD sg13_lv_pmos w=16u l=1u ng=16 as=3.19p ad=3.19p ps=7.38u pd=7.38u
* series switch, on while CAL is high
XSPR IBPRE CALB PPR VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u

* test leg replica
* 2.6 uA from 2 threshold fingers
XPL GR PGC VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.53p ad=0.53p ps=2.06u pd=2.06u
* one finger, 1/40 of a leg, with 40 times its resistor
XML GR GR SL VSS sg13_lv_nmos w=10u l=12u ng=1 as=3.4p ad=3.4p ps=10.68u pd=10.68u
XRL1 SL RL VSS rppd w=1u l=230.8u b=0
XRL2 RL VSS VSS rppd w=1u l=230.8u b=0
XCL GL VSS cap_cmim w=25.8u l=25.8u

* test legs
* 4800 um2 of gate and 5100 um2 of rppd with 0.30 V across it, sized for 0.035 % sigma of the pair
* from the kit's mismatch; the rppd term needs as much area as the gate
XMLP DP GL SP VSS sg13_lv_nmos w=400u l=12u ng=40 as=77.5p ad=77.5p ps=25.5u pd=25.5u
XRLP SP VSS VSS rppd w=21u l=242u b=0
XMLN DN GL SN VSS sg13_lv_nmos w=400u l=12u ng=40 as=77.5p ad=77.5p ps=25.5u pd=25.5u
XRLN SN VSS VSS rppd w=21u l=242u b=0

* leg steering
* 80 um switches act as cascodes and keep the legs' VDS up at ss_cold
* The legs always conduct and are steered into VDD while TEST is low. Switching their large gate line
* in place of the drains would take microseconds to settle after each TEST edge.
XIN2 TESTB TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
XIP2 TESTB TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
XSLP BBP TEST DP VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=11.38p ad=11.38p ps=12.76u pd=12.76u
XDLP VDD TESTB DP VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=11.38p ad=11.38p ps=12.76u pd=12.76u
XSLN BBN TEST DN VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=11.38p ad=11.38p ps=12.76u pd=12.76u
XDLN VDD TESTB DN VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=11.38p ad=11.38p ps=12.76u pd=12.76u

* gate line driver
* The amplifier copies GR onto GL, so the replica no longer charges the legs' 68 pF itself.
* GL is the dominant pole. XRGL limits the first stage's gain, so that its output pole stays well
* above the 1 MHz crossover, and no current flows in it at balance, so it adds no offset.
* 1.3 uA tail and 1.3 uA sink, each a quarter of XMC1
XGT GT CB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
* wide pair in weak inversion for gm
XGIL GX GL GT VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=3.82u pd=3.82u
XGIR GY GR GT VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=3.82u pd=3.82u
XGPX GX GX VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
XGPY GY GX VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
* 1.5 Mohm
XRGL GX GY VSS rhigh w=0.5u l=500u b=0
* twice a load device, so that it carries the sink current with GY at GX
XGPO GL GY VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.53p ad=0.53p ps=2.06u pd=2.06u
XGS GL CB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
.ends bias
