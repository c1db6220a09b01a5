* Huenull comparator preamplifier, auto-zeroed
.subckt preamp VDD VSS INP INN OUTP OUTN AZ CAL IBPRE

* input caps
* 2 pF each, large against the cascoded pair's gate, and 45 uV of kT/C
XCIP GP INP cap_cmim w=36.5u l=36.5u
XCIN GN INN cap_cmim w=36.5u l=36.5u

* input pair
* 64/0.5 keeps 40 uA per side in weak inversion (gm/Id near 24 at tt, 20 at ff_hot)
XM1 CP GP TAIL VSS sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
XM2 CN GN TAIL VSS sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* cascodes
* The pair's own output resistance is only about 55 kohm at any length, so it is cascoded.
* This also takes the Miller capacitance off the input caps.
XMCP DP VCAS CP VSS sg13_lv_nmos w=32u l=0.3u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XMCN DN VCAS CN VSS sg13_lv_nmos w=32u l=0.3u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* loads
* 45 kohm carries about a quarter of the side current. The drop is largest during AZ, when
* the gates sit at VB, and at ss_cold. 49 kohm put the cascodes in triode there for some
* mismatch samples, and the residual offset reached 1 mV.
XRLP VDD DP VSS rppd w=0.5u l=87.2u b=0
XRLN VDD DN VSS rppd w=0.5u l=87.2u b=0

* current bleed
* Two and a half times the PMOS diode, so about three quarters of each side's 40 uA comes
* from a long PMOS and the load can be larger for the same drop. The gain at ff_hot sets
* the latch's share of the offset. The bleed's mismatch is stored with the pair's.
XMBP DP PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMBN DN PB VDD VDD sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* kickback caps
* 0.4 pF on each output gives the latch's kickback a real capacitance to work against.
* Without them the kickback through the latch's gate-drain capacitance reversed a 3 mV input.
XCDP DP VSS cap_cmim w=16.3u l=16.3u
XCDN DN VSS cap_cmim w=16.3u l=16.3u

* output offset storage
* OUTP is taken from the INN side, so that OUTP follows INP
* 0.6 pF against the latch input (about 60 fF); with the kickback caps the outputs settle
* with about 33 ns during AZ
XCOP OUTP DN cap_cmim w=20u l=20u
XCON OUTN DP cap_cmim w=20u l=20u

* bias mirror
* IBPRE (20 uA) ends in this diode. L = 2 um because the mirror outputs sit at other VDS.
XMN0 IBPRE IBPRE VSS VSS sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* 80 uA tail, four times the diode
XMT TAIL IBPRE VSS VSS sg13_lv_nmos w=80u l=2u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
* 10 uA for the PMOS side, half the diode
XMN1 PB IBPRE VSS VSS sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* PMOS diode at 10 uA; the bleed devices are 2.5 and the reference leg 4 times its width
XMP0 PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reset and cascode references
* VB is one pair device's VGS above 0.25 V, so the tail keeps 0.14 V after the 0.11 V
* common-mode fall that the test step couples onto the gates. VCAS sits 0.2 V above VB.
* The leg runs at 40 uA because VB has to charge both input caps from 0 V in the first AZ.
* VB still settles with about 45 ns (6.25 kohm against 7 pF), so AZ must be held from the
* rise of CAL through the first bit.
XMP1 VCAS PB VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* 5 kohm at 40 uA
XRC VCAS VB VSS rppd w=0.5u l=9.46u b=0
* a pair device at its own current and source voltage
XMR VB VB NS VSS sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
* 6.25 kohm at 40 uA sets the 0.25 V
XRS NS VSS VSS rppd w=0.5u l=11.9u b=0

* input-side reset
* Equal transmission gates on both sides, so the injected charge is common mode. At ss_cold
* VB (0.64 V) leaves the NMOS off and the PMOS with about 0.1 V of overdrive, so the PMOS is
* wide. With 2 um the 2 pF gates kept a mismatch-dependent part of the previous bit.
XSGPN GP AZ VB VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSGPP GP AZB VB VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSGNN GN AZ VB VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSGNP GN AZB VB VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* latch-side reset
* half the input side's width for a third of its capacitance, driven from the delayed
* AZD/AZDB so they open last
XSOPN OUTP AZD VB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSOPP OUTP AZDB VB VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSONN OUTN AZD VB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSONP OUTN AZDB VB VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* AZ phases
* standard-cell inverter sizes throughout
XIA1N AZB AZ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIA1P AZB AZ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIA2N AZD AZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIA2P AZD AZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIA3N AZDB AZD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIA3P AZDB AZD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* idle clamps
* With CAL low every bias node is tied off, so the cell draws only leakage.
XICN CALB CAL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XICP CALB CAL VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* minimum clamps; they only hold nodes that carry no current
XCLN IBPRE CALB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCLP PB CAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCLV VB CALB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends preamp
