* Huenull transconductor with the common-mode loop's PMOS pair
.subckt transconductor VDD VSS RFP RFN SP SN PG

* NMOS pair
* 72/0.2 in 24 fingers gives 14 mS at 1.5 mA (gm/Id near 9.3); L = 0.2 um for pair matching
XMNP SP RFP VSS VSS sg13_lv_nmos w=72u l=0.2u ng=24 ad=13.68p as=14.58p pd=81.12u ps=87.72u
XMNN SN RFN VSS VSS sg13_lv_nmos w=72u l=0.2u ng=24 ad=13.68p as=14.58p pd=81.12u ps=87.72u

* PMOS pair on PG
* 64/0.2 carries 1.2 mA of each side's 1.5 mA at VSG near 0.75 V, leaving 0.3 mA for the switches
XMPP SP PG VDD VDD sg13_lv_pmos w=64u l=0.2u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
XMPN SN PG VDD VDD sg13_lv_pmos w=64u l=0.2u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
.ends transconductor
