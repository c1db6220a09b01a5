* Huenull comparator preamplifier, two auto-zeroed stages
.subckt preamp VDD VSS INP INN OUTP OUTN AZ CAL IBPRE

* input caps
* 2 pF each, against the dividers' 2.5 pF and the cascoded pair's gate on each side
XCIP GP INP cap_cmim w=36.5u l=36.5u
XCIN GN INN cap_cmim w=36.5u l=36.5u

* input dividers
* The test legs lower both inputs by up to 0.26 V (ss_cold), which left the tail in triode.
* Two 1.25 pF caps to ground on each gate cut the fall to about 0.11 V on the gates. The
* signal is divided alike, by about 2.3.
XCGP1 GP VSS cap_cmim w=28.9u l=28.9u
XCGP2 GP VSS cap_cmim w=28.9u l=28.9u
XCGN1 GN VSS cap_cmim w=28.9u l=28.9u
XCGN2 GN VSS cap_cmim w=28.9u l=28.9u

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

* first offset storage
* HP is taken from the INN side, so that HP follows INP. The drains carry no other caps,
* because they must settle within the 4 AZ cycles at ss_cold. With 0.6 pF here and 0.4 pF
* to ground, part of the previous bit was left, and single samples read 0.2 mV off.
XCHP HP DN cap_cmim w=14.1u l=14.1u
XCHN HN DP cap_cmim w=14.1u l=14.1u

* second stage
* Its own offset is stored on the output caps, so the pair is small for a light load on
* HP/HN. The latch offset is divided by both stages' gain.
XM21 EN HP TAIL2 VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XM22 EP HN TAIL2 VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* 20 kohm, 0.4 V at 20 uA
XRLEP VDD EP VSS rppd w=0.5u l=38.61u b=0
XRLEN VDD EN VSS rppd w=0.5u l=38.61u b=0
* kickback caps
* 0.4 pF each, which the single-stage cut needed on its drains against the latch's kickback
XCEP EP VSS cap_cmim w=16.3u l=16.3u
XCEN EN VSS cap_cmim w=16.3u l=16.3u

* second offset storage
* 0.6 pF against the latch input
XCOP OUTP EP cap_cmim w=20u l=20u
XCON OUTN EN cap_cmim w=20u l=20u

* bias mirror
* IBPRE (20 uA) ends in this diode. L = 2 um because the mirror outputs sit at other VDS.
XMN0 IBPRE IBPRE VSS VSS sg13_lv_nmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* 80 uA tail, four times the diode, with its gate sampled on TG
XMT TAIL TG VSS VSS sg13_lv_nmos w=80u l=2u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
* 40 uA second-stage tail, twice the diode
XMT2 TAIL2 IBPRE VSS VSS sg13_lv_nmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* 10 uA for the PMOS side, half the diode
XMN1 PB IBPRE VSS VSS sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* PMOS diode at 10 uA; the bleed devices are 2.5 and the reference leg 8 times its width
XMP0 PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tail common-mode feedback
* The test step lowers the gates' common mode by 0.11 V, and the tail's output resistance
* (about 25 kohm) then lost 4 % of its current. The drains rose by 70 mV, so the pair, load
* and bleed offsets stored during AZ no longer matched those read out. TG follows IBPRE
* during AZ and is then held by two caps from the drains, so a rise of the drains' common
* mode raises the tail current.
XSTG TG AZ IBPRE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.3 pF each, small against the tail's gate
XCTP DP TG cap_cmim w=14.1u l=14.1u
XCTN DN TG cap_cmim w=14.1u l=14.1u

* reset and cascode references
* VB is one pair device's VGS above 0.25 V, so the tail keeps 0.14 V after the 0.11 V
* common-mode fall that the test step couples onto the gates. VCAS sits 0.25 V above VB.
* With 0.2 V the pair sat at the edge of saturation during AZ, and its output resistance
* rose after the fall.
* The leg runs at 80 uA because VB has to charge both gates (about 4.7 pF each with the
* dividers) from 0 V in the first AZ, and again after each test step. At 40 uA it was still
* 45 mV low at the end of the first AZ at ss_cold. AZ must be held from the rise of CAL
* through the first bit.
XMP1 VCAS PB VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMP2 VCAS PB VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* 6.25 kohm each, 3.1 kohm at 80 uA
XRC1 VCAS VB VSS rppd w=0.5u l=11.9u b=0
XRC2 VCAS VB VSS rppd w=0.5u l=11.9u b=0
* pair devices at their own current and source voltage
XMR1 VB VB NS VSS sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
XMR2 VB VB NS VSS sg13_lv_nmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
* 3.1 kohm at 80 uA sets the 0.25 V
XRS1 NS VSS VSS rppd w=0.5u l=11.9u b=0
XRS2 NS VSS VSS rppd w=0.5u l=11.9u b=0

* input-side reset
* Equal transmission gates on both sides, so the injected charge is common mode. At ss_cold
* VB (0.62 V) leaves the NMOS off and the PMOS with about 0.1 V of overdrive, so the PMOS is
* wide. With 2 um the 2 pF gates kept a mismatch-dependent part of the previous bit.
XSGPN GP AZ VB VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSGPP GP AZB VB VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSGNN GN AZ VB VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSGNP GN AZB VB VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* gate equalizer
* VB still rises during AZ after the step, and the two resets lagged it by unequal amounts
* (3 mV apart at ss_cold for one sample). A direct switch between the gates removes that.
* The PMOS is split in two of opposite orientation, so both gates carry equal junctions.
* One 8 um device put 1.2 fF more on GN, which the common-mode step turned into a
* systematic offset.
XSGEN GP AZ GN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSGEP1 GP AZB GN VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSGEP2 GN AZB GP VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output-side resets
* half the input side's width for a third of its capacitance, opened in order from the
* input (AZ, then AZD, then AZE)
XSHPN HP AZD VB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSHPP HP AZDB VB VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSHNN HN AZD VB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSHNP HN AZDB VB VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSOPN OUTP AZE VB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSOPP OUTP AZEB VB VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSONN OUTN AZE VB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSONP OUTN AZEB VB VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* AZ phases
* standard-cell inverter sizes throughout
XIA1N AZB AZ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIA1P AZB AZ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIA2N AZD AZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIA2P AZD AZB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIA3N AZDB AZD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIA3P AZDB AZD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIA4N AZE AZDB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIA4P AZE AZDB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIA5N AZEB AZE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIA5P AZEB AZE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* idle clamps
* With CAL low every bias node is tied off, so the cell draws only leakage.
XICN CALB CAL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XICP CALB CAL VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* minimum clamps; they only hold nodes that carry no current
XCLN IBPRE CALB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCLP PB CAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCLV VB CALB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCLT TG CALB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends preamp
