* Huenull mixer_core: the drawn core, for LVS of layout/mixer_core.tcl.
* A stand-in until the circuit designer's cells/mixer_core.spice exists: the wiring of
* cells/mixer.spice without its estimated wire loads, with the same ports.
.subckt mixer_core VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 CAL VREFS IBCM
XGM VDD VSS RFP RFN SP SN PG transconductor
XAMP VDD VSS SP SN VREFS PG IBCM cmfb_amp
XSW SP SN LOP LON BBP BBN VSS switch_quad
XLOAD VDD TOPP TOPN BBP BBN VSS load
XTRIM VDD VSS TOPP TOPN T0 T1 T2 T3 T4 T5 CAL trim_array
.ends mixer_core
