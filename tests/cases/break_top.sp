Top level of the break tests: the whole circuit around one mixer_core
.subckt huenull VDD VSS RFP RFN BBP BBN VREFO
XMIX VDD VSS RFP RFN BBP BBN VREFO mixer_core
XBIAS VDD VSS VREFO bias
.ends huenull
XDUT VDD 0 RFP RFN BBP BBN VREFO huenull
.control
op
.endc
.end
