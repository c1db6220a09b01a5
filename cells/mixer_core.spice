* Huenull mixer core: transconductor with its loop, switching quad, load and trim
.subckt mixer_core VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL

XGM VDD VSS RFP RFN SP SN PG transconductor
XAMP VDD VSS SP SN BBP BBN VREFS VREFO PG IBCM PARK cmfb_amp
XSW SP SN LOP LON BBP BBN VSS switch_quad
XLOAD VDD TOPP TOPN BBP BBN VSS load
XTRIM VDD VSS TOPP TOPN T0 T1 T2 T3 T4 T5 CAL trim_array

* estimated wire loads
* SP/SN run from the pair drains to the quad sources and the amplifier inputs; LO lines cross the quad
CWSP SP VSS 15f
CWSN SN VSS 15f
CWPG PG VSS 10f
CWLOP LOP VSS 25f
CWLON LON VSS 25f
CWRFP RFP VSS 20f
CWRFN RFN VSS 20f
CWBBP BBP VSS 30f
CWBBN BBN VSS 30f
CWTOPP TOPP VSS 10f
CWTOPN TOPN VSS 10f
.ends mixer_core
