* Huenull I-channel downconverter
.subckt huenull VDD VSS RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE PARK CMP

XMIX VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL mixer_core
XBIAS VDD VSS CAL TEST BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE bias
XPRE VDD VSS BBP BBN PREP PREN AZ CAL IBPRE preamp
XLAT VDD VSS PREP PREN STROBE CMP latch

* estimated wire loads
* the bias lines cross the core; the comparator sits beside the loads
CWVREFS VREFS VSS 20f
CWVREFO VREFO VSS 20f
CWIBCM IBCM VSS 10f
CWIBPRE IBPRE VSS 10f
CWPREP PREP VSS 5f
CWPREN PREN VSS 5f
CWCMP CMP VSS 5f
.ends huenull
