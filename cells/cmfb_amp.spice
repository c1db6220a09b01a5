* Huenull common-mode error amplifier
.subckt cmfb_amp VDD VSS SP SN BBP BBN VREFS VREFO PG IBIAS PARK

* PARK inverter
XINK PARKB PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIPK PARKB PARK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bias mirror
* 10 uA from the bias cell, the unit of every tail and source below
XMB IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* operating tail, 240 uA
* twenty-four units, steered to the load-sense pair while PARK is low. The pair's gm over the
* compensation capacitance sets the loop gain at 1 and 2 MHz.
XTO1 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO2 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO3 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO4 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO5 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO6 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO7 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO8 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO9 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO10 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO11 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO12 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO13 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO14 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO15 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO16 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO17 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO18 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO19 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO20 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO21 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO22 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO23 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTO24 TOA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* wide, so that the switch drops under 10 mV at ss_cold
XSO TOA PARK TO VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=16.64u

* park tail, 120 uA
* twelve units, for the park loop's gain at ff_hot, where g_SP is highest
XTP1 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP2 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP3 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP4 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP5 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP6 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP7 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP8 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP9 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP10 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP11 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XTP12 TPA IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XSP TPA PARKB TP VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* load-sense pair
* gates at the divided load common mode and divided VREFO, near 0.35 V; 80/0.5 stays near weak
* inversion at 120 uA a side for gm
XMOA SENSE XS TO VDD sg13_lv_pmos w=80u l=0.5u ng=16 ad=13.6p as=15.3p pd=93.47u ps=105.17u
XMOB PG XR TO VDD sg13_lv_pmos w=80u l=0.5u ng=16 ad=13.6p as=15.3p pd=93.47u ps=105.17u

* park pair
* SP and SN each drive half of the sense side, which then sees their average. Small, because their
* gates load SP/SN in operation too (20/0.5 cost 0.9 dB of gain at ss_cold), and at minimum length
* for the gm that holds the park loop's attenuation against four compensation units at 85 C and
* 1.08 V. The reference side is long for the output resistance at PG.
XMIP SENSE SP TP VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=0.76p as=1.52p pd=5.52u ps=9.04u
XMIN SENSE SN TP VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=0.76p as=1.52p pd=5.52u ps=9.04u
XMIR PG VREFS TP VDD sg13_lv_pmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=37.44u ps=46.8u

* mirror load
* The load-sense signal passes the mirror, so its pole is in the loop. 12/1 at 120 uA keeps the
* overdrive low for PG's range at 85 C and 1.08 V (PG near 0.24 V), with the pole far above the
* crossing.
XMLD SENSE SENSE VSS VSS sg13_lv_nmos w=12u l=1u ng=4 ad=2.04p as=3.06p pd=14.04u ps=18.36u
XMLO PG SENSE VSS VSS sg13_lv_nmos w=12u l=1u ng=4 ad=2.04p as=3.06p pd=14.04u ps=18.36u

* load common-mode sense
* 60 kohm from each load node (25 R0, 0.3 dB of gain) and 30 kohm to VSS halve the common mode; the
* feed-forward caps, against the sense pair's gates, make a lead near the load pole
XRSP BBP XS VSS rppd w=0.5u l=115u b=0
XRSN BBN XS VSS rppd w=0.5u l=115u b=0
XRSB1 XS VSS VSS rppd w=0.5u l=115u b=0
XRSB2 XS VSS VSS rppd w=0.5u l=115u b=0
XCSP BBP XS cap_cmim w=14u l=14u
XCSN BBN XS cap_cmim w=14u l=14u

* reference divider
* the same units, two in series each way, for the same ratio at a quarter of the current
XRR1 VREFO RM1 VSS rppd w=0.5u l=115u b=0
XRR2 RM1 XR VSS rppd w=0.5u l=115u b=0
XRR3 XR RM2 VSS rppd w=0.5u l=115u b=0
XRR4 RM2 VSS VSS rppd w=0.5u l=115u b=0
XCR XR VSS cap_cmim w=25u l=25u

* compensation
* Four load-cap units (4.9 pF) set the dominant pole, and 1.2 kohm puts the zero near 27 MHz. Near
* the crossing PG sees the resistor, which makes the next pole with the PMOS pair's gates, so it is
* kept small and the capacitance large. The sense caps give the lead at the load pole. Both are
* rppd and cmim like R0 and CL, so they track. PARK shorts the resistor, since at park there is no
* load pole.
XCC1 VDD CZ cap_cmim w=28.8u l=28.8u
XCC2 VDD CZ cap_cmim w=28.8u l=28.8u
XCC3 VDD CZ cap_cmim w=28.8u l=28.8u
XCC4 VDD CZ cap_cmim w=28.8u l=28.8u
XRZ CZ PG VSS rppd w=1u l=4.5u b=0
XSZ CZ PARK PG VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=11.52u ps=21.04u

* park sources
* 250 uA a side into SP/SN while PARK is high, near the switches' share, so that the PMOS pair
* carries about the same current in both states; the small series switch keeps SP/SN capacitance low
XKP KP IBIAS VDD VDD sg13_lv_pmos w=50u l=1u ng=10 ad=9.5p as=11.0p pd=59.8u ps=70.2u
XKN KN IBIAS VDD VDD sg13_lv_pmos w=50u l=1u ng=10 ad=9.5p as=11.0p pd=59.8u ps=70.2u
XKSP SP PARKB KP VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=16.64u
XKSN SN PARKB KN VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=16.64u
.ends cmfb_amp
