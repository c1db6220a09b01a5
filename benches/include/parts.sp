* the whole circuit built from the drawn core's parts, for benches that probe devices by name; the
* core's extraction adds capacitance only, so its operating point is the parts' own
.subckt core_parts VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL
XGM VDD VSS RFP RFN SP SN PG transconductor
XAMP VDD VSS SP SN BBP BBN VREFS VREFO PG IBCM PARK cmfb_amp
XSW SP SN LOP LON BBP BBN VSS switch_quad
XLOAD VDD TOPP TOPN BBP BBN VSS load
XTRIM VDD VSS TOPP TOPN T0 T1 T2 T3 T4 T5 CAL trim_array
.ends core_parts

.subckt huenull_parts VDD VSS RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP
XMIX VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL core_parts
XBIAS VDD VSS CAL TEST BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE bias
XPRE VDD VSS BBP BBN PREP PREN AZ CAL IBPRE preamp
XLAT VDD VSS PREP PREN STROBE CMP latch
.ends huenull_parts
