* Huenull baseband load
.subckt load VDD TOPP TOPN BBP BBN VSS

* top segments
* 400 ohm bare, 240 ohm once the trim shunts of code 32 are across it
XRTP VDD TOPP VSS rppd w=4u l=5.9u b=0
XRTN VDD TOPN VSS rppd w=4u l=5.9u b=0

* lower segments
* 1260 ohm, so that R0 = 1.5 kohm at code 32 and drops 0.45 V at the switches' 0.3 mA;
* 4 um wide for 0.45 % pre-trim matching
XRBP TOPP BBP VSS rppd w=4u l=19.2u b=0
XRBN TOPN BBN VSS rppd w=4u l=19.2u b=0

* load caps
* four 3.1 pF units per side make CL = 12.5 pF, which sets the baseband pole near 6.6 MHz with R0
* and the switch and preamp loading
XCP1 BBP VSS cap_cmim w=45.6u l=45.6u
XCP2 BBP VSS cap_cmim w=45.6u l=45.6u
XCP3 BBP VSS cap_cmim w=45.6u l=45.6u
XCP4 BBP VSS cap_cmim w=45.6u l=45.6u
XCN1 BBN VSS cap_cmim w=45.6u l=45.6u
XCN2 BBN VSS cap_cmim w=45.6u l=45.6u
XCN3 BBN VSS cap_cmim w=45.6u l=45.6u
XCN4 BBN VSS cap_cmim w=45.6u l=45.6u
.ends load
