* the transconductor, and so the pair, twice in the core
.subckt mixer_core VDD VSS RFP RFN BBP BBN VREFO
XGM VDD VSS RFP RFN SP SN PG transconductor
XGM2 VDD VSS RFP RFN SP SN PG transconductor
.ends mixer_core
.subckt transconductor VDD VSS RFP RFN SP SN PG
XMPP SP PG SDP VDD sg13_lv_pmos w=64u l=0.25u ng=16
XMPN SN PG SDN VDD sg13_lv_pmos w=64u l=0.25u ng=16
.ends transconductor
.subckt bias VDD VSS VREFO
X1 VREFO VREFO VSS VSS sg13_lv_nmos w=1u l=1u
.ends bias
