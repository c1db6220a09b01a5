* Huenull trim array for the P top segment
.subckt trim_array VDD VSS TOPP TOPN T0 T1 T2 T3 T4 T5 CAL

* bit inverters
* minimum-size, because each drives only its own switch gate
XIN0 G0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP0 G0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN1 G1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 G1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN2 G2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2 G2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN3 G3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP3 G3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN4 G4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP4 G4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN5 G5 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP5 G5 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit switches
* one 12 um finger a unit keeps Ron near 1 % of the 19.2 kohm unit (171 ohm at tt, 214 ohm at ss_cold)
XSW0 S0 G0 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XSW1 S1 G1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=2 as=6.36p ad=6.36p ps=13.1u pd=13.1u
XSW2 S2 G2 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=4 as=10.9p ad=10.9p ps=13.8u pd=13.8u
XSW3 S3 G3 VDD VDD sg13_lv_pmos w=96u l=0.13u ng=8 as=20p ad=20p ps=15.3u pd=15.3u
XSW4 S4 G4 VDD VDD sg13_lv_pmos w=192u l=0.13u ng=16 as=38.3p ad=38.3p ps=18.4u pd=18.4u
XSW5 S5 G5 VDD VDD sg13_lv_pmos w=384u l=0.13u ng=32 as=74.8p ad=74.8p ps=24.5u pd=24.5u

* bit shunts
* 19.2 kohm units, 2^k in parallel for bit k, so 32 units make the 400 ohm segment 240 ohm
XR0_0 S0 TOPP VSS rppd w=0.5u l=37.53u b=0
XR1_0 S1 TOPP VSS rppd w=0.5u l=37.53u b=0
XR1_1 S1 TOPP VSS rppd w=0.5u l=37.53u b=0
XR2_0 S2 TOPP VSS rppd w=0.5u l=37.53u b=0
XR2_1 S2 TOPP VSS rppd w=0.5u l=37.53u b=0
XR2_2 S2 TOPP VSS rppd w=0.5u l=37.53u b=0
XR2_3 S2 TOPP VSS rppd w=0.5u l=37.53u b=0
XR3_0 S3 TOPP VSS rppd w=0.5u l=37.53u b=0
XR3_1 S3 TOPP VSS rppd w=0.5u l=37.53u b=0
XR3_2 S3 TOPP VSS rppd w=0.5u l=37.53u b=0
XR3_3 S3 TOPP VSS rppd w=0.5u l=37.53u b=0
XR3_4 S3 TOPP VSS rppd w=0.5u l=37.53u b=0
XR3_5 S3 TOPP VSS rppd w=0.5u l=37.53u b=0
XR3_6 S3 TOPP VSS rppd w=0.5u l=37.53u b=0
XR3_7 S3 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_0 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_1 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_2 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_3 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_4 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_5 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_6 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_7 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_8 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_9 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_10 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_11 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_12 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_13 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_14 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR4_15 S4 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_0 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_1 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_2 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_3 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_4 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_5 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_6 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_7 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_8 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_9 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_10 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_11 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_12 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_13 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_14 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_15 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_16 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_17 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_18 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_19 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_20 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_21 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_22 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_23 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_24 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_25 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_26 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_27 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_28 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_29 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_30 S5 TOPP VSS rppd w=0.5u l=37.53u b=0
XR5_31 S5 TOPP VSS rppd w=0.5u l=37.53u b=0

* N side
* the same six-bit array and half unit, held at code 32 with the half unit off, so that TOPN sees
* the shunts, switches and wiring that TOPP sees at the centre code. The half unit's gate is bit 0's
* gate line, which is high, like the P side's CAL a trim line rather than a supply.
XINN0 NG0 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPN0 NG0 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINN1 NG1 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPN1 NG1 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINN2 NG2 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPN2 NG2 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINN3 NG3 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPN3 NG3 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINN4 NG4 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPN4 NG4 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINN5 NG5 VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIPN5 NG5 VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWN0 NS0 NG0 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XSWN1 NS1 NG1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=2 as=6.36p ad=6.36p ps=13.1u pd=13.1u
XSWN2 NS2 NG2 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=4 as=10.9p ad=10.9p ps=13.8u pd=13.8u
XSWN3 NS3 NG3 VDD VDD sg13_lv_pmos w=96u l=0.13u ng=8 as=20p ad=20p ps=15.3u pd=15.3u
XSWN4 NS4 NG4 VDD VDD sg13_lv_pmos w=192u l=0.13u ng=16 as=38.3p ad=38.3p ps=18.4u pd=18.4u
XSWN5 NS5 NG5 VDD VDD sg13_lv_pmos w=384u l=0.13u ng=32 as=74.8p ad=74.8p ps=24.5u pd=24.5u
XRN0_0 NS0 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN1_0 NS1 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN1_1 NS1 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN2_0 NS2 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN2_1 NS2 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN2_2 NS2 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN2_3 NS2 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN3_0 NS3 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN3_1 NS3 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN3_2 NS3 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN3_3 NS3 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN3_4 NS3 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN3_5 NS3 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN3_6 NS3 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN3_7 NS3 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_0 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_1 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_2 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_3 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_4 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_5 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_6 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_7 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_8 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_9 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_10 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_11 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_12 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_13 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_14 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN4_15 NS4 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_0 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_1 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_2 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_3 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_4 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_5 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_6 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_7 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_8 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_9 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_10 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_11 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_12 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_13 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_14 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_15 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_16 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_17 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_18 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_19 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_20 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_21 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_22 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_23 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_24 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_25 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_26 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_27 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_28 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_29 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_30 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XRN5_31 NS5 TOPN VSS rppd w=0.5u l=37.53u b=0
XSWNH NSH NG0 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XRNH_0 NSH NHM VSS rppd w=0.5u l=37.53u b=0
XRNH_1 NHM TOPN VSS rppd w=0.5u l=37.53u b=0

* half-unit shunt on P while CAL is low
* Two units in series add half a unit to the P top segment in operation and none while the search
* decides, so operation sits halfway into the step past the last code read as R_P above R_N, whatever
* that step is. CAL drives the gate directly, since the PMOS is to be on while CAL is low.
* a bit 0 switch, whose 1 % of a unit is half as much against two
XSWH SH CAL VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XRH_0 SH HM VSS rppd w=0.5u l=37.53u b=0
XRH_1 HM TOPP VSS rppd w=0.5u l=37.53u b=0
.ends trim_array
