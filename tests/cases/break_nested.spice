* schematic core: the pair inside the transconductor, and a transconductor copy that nothing uses
.subckt mixer_core VDD VSS RFP RFN BBP BBN VREFO
XGM VDD VSS RFP RFN SP SN PG transconductor
XSW SP SN BBP BBN VSS switch_quad
.ends mixer_core
.subckt transconductor VDD VSS RFP RFN SP SN PG
XMNP SP RFP VSS VSS sg13_lv_nmos w=72u l=0.2u ng=24
XMPP SP PG SDP VDD sg13_lv_pmos w=64u l=0.25u ng=16
XMPN SN PG SDN VDD sg13_lv_pmos w=64u l=0.25u ng=16
.ends transconductor
.subckt transconductor_spare VDD VSS RFP RFN SP SN PG
XMPP SP PG SDP VDD sg13_lv_pmos w=64u l=0.25u ng=16
XMPN SN PG SDN VDD sg13_lv_pmos w=64u l=0.25u ng=16
.ends transconductor_spare
.subckt switch_quad SP SN BBP BBN VSS
XS1 BBP VSS SP VSS sg13_lv_nmos w=16u l=0.13u
.ends switch_quad
.subckt bias VDD VSS VREFO
X1 VREFO VREFO VSS VSS sg13_lv_nmos w=1u l=1u
.ends bias
