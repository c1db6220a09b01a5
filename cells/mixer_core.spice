* Huenull mixer core: transconductor with its loop, switching quad, load and trim
.subckt mixer_core VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL

XGM VDD VSS RFP RFN SP SN PG transconductor
XAMP VDD VSS SP SN BBP BBN VREFS VREFO PG IBCM PARK cmfb_amp
XSW SP SN LOP LON BBP BBN VSS switch_quad
XLOAD VDD TOPP TOPN BBP BBN VSS load
XTRIM VDD VSS TOPP TOPN T0 T1 T2 T3 T4 T5 CAL trim_array

.ends mixer_core
