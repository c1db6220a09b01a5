* the PARK inverter's output is missing
.subckt mixer_core VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL
X0 sp RFP VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.2u
X1 sn RFN VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.2u
X2 sp pg xgm_sdp VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u
X3 sn pg xgm_sdn VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u
X4 BBP LOP sp VSS sg13_lv_nmos w=4u l=0.13u
X5 BBN LON sp VSS sg13_lv_nmos w=4u l=0.13u
X6 BBN LOP sn VSS sg13_lv_nmos w=4u l=0.13u
X7 BBP LON sn VSS sg13_lv_nmos w=4u l=0.13u
X8 topp BBP VSS rppd l=33u w=2u
X9 topn BBN VSS rppd l=33u w=2u
X10 topp xtrim_s0 VSS rppd l=37.53u w=0.5u
X11 xtrim_s0 xtrim_g0 VDD VDD sg13_lv_pmos w=12u l=0.13u
X12 xamp_kp IBCM VDD VDD sg13_lv_pmos w=5u l=1u
X13 xamp_kn IBCM VDD VDD sg13_lv_pmos w=5u l=1u
X14 xamp_sense xamp_xs xamp_tp VDD sg13_lv_pmos w=5u l=0.5u
+ ad=0.95p pd=5.38u
X15 pg VREFO xamp_to VDD sg13_lv_pmos w=5u l=0.5u
X16 xamp_toa PARK xamp_tpa VDD sg13_lv_pmos w=1u l=1u
X18 xamp_cz xamp_xr VSS rppd l=0.115m w=0.5u
X19 VDD xamp_cz cap_cmim l=28.8u w=28.8u
X20 xamp_xr VREFS VSS rppd l=0.115m w=0.5u
Rfloat0 net_5_7 0 1e15
C0 sp VSS 2f
C1 sn T3 1f
C2 sn net_5_7 1.0e-15
C3 BBP LOP 1.2f
C4 BBP LON 1.2e-15
C5 BBN LOP 0.0012p
C6 BBN LON 1.2fF
C7 topp pg 5.31e-14
C8 topn pg 53.1f
C9 xgm_sdp VDD 0.35fF
C10 xgm_sdn VDD
+ 0.35f
C11 RFP sp 0.8f
C12 RFN sn 0.8f $ **FLOATING
C13 xamp_kp IBCM 3f
C14 xamp_kn IBCM 3f
C15 LOP VSS 6f
C16 LON VSS 6f
C17 sp sn 0.5f
C18 xamp_sense pg 1f
C19 topp VSS 40f
C20 topn VSS 40f
.ends mixer_core
