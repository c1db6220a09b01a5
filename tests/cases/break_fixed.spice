* the pair's gates on the fixed VREFO line, a port of the core
.subckt mixer_core VDD VSS RFP RFN BBP BBN VREFO
X1 VSS RFP SP VSS sg13_lv_nmos w=72u l=0.2u ng=24
X2 SN VREFO SDN VDD sg13_lv_pmos w=64u l=0.25u ng=16
X3 SDP VREFO SP VDD sg13_lv_pmos
+ w=64u l=0.25u ng=16
X4 SP PARKB KP VDD sg13_lv_pmos w=8u l=0.13u ng=2
X5 TP SN SENSE VDD sg13_lv_pmos w=8u l=0.25u ng=4
X6 VDD SDP VSS rppd l=0.5u w=6u
X7 CZ PG VSS rppd l=6u w=1u
C1 PG VSS 10f
.ends mixer_core
.subckt bias VDD VSS VREFO
X1 VREFO VREFO VSS VSS sg13_lv_nmos w=1u l=1u
.ends bias
