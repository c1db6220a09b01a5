* Huenull baseband load
.subckt load VDD TOPP TOPN BBP BBN VSS

* top segments
* 400 ohm bare, 240 ohm once the trim shunts of code 32 are across it
XRTP VDD TOPP VSS rppd w=4u l=5.9u b=0
XRTN VDD TOPN VSS rppd w=4u l=5.9u b=0

* lower segments
* 2160 ohm, so that R0 = 2.4 kohm at code 32; raised from 1.5 kohm for gain, with CL cut to hold
* the bandwidth. 4 um wide for 0.45 % pre-trim matching.
XRBP TOPP BBP VSS rppd w=4u l=33.0u b=0
XRBN TOPN BBN VSS rppd w=4u l=33.0u b=0

* load caps
* six 1.25 pF units a side make CL = 7.5 pF; 28.8 um keeps each unit inside the generator's 30 um
XCP1 BBP VSS cap_cmim w=28.8u l=28.8u
XCP2 BBP VSS cap_cmim w=28.8u l=28.8u
XCP3 BBP VSS cap_cmim w=28.8u l=28.8u
XCP4 BBP VSS cap_cmim w=28.8u l=28.8u
XCP5 BBP VSS cap_cmim w=28.8u l=28.8u
XCP6 BBP VSS cap_cmim w=28.8u l=28.8u
XCN1 BBN VSS cap_cmim w=28.8u l=28.8u
XCN2 BBN VSS cap_cmim w=28.8u l=28.8u
XCN3 BBN VSS cap_cmim w=28.8u l=28.8u
XCN4 BBN VSS cap_cmim w=28.8u l=28.8u
XCN5 BBN VSS cap_cmim w=28.8u l=28.8u
XCN6 BBN VSS cap_cmim w=28.8u l=28.8u
.ends load
