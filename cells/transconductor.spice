* Huenull transconductor with the common-mode loop's PMOS pair
.subckt transconductor VDD VSS RFP RFN SP SN PG

* NMOS pair
* 72/0.2 in 24 fingers gives 14 mS at 1.5 mA (gm/Id near 9.3); L = 0.2 um for pair matching
XMNP SP RFP VSS VSS sg13_lv_nmos w=72u l=0.2u ng=24 ad=13.68p as=14.58p pd=81.12u ps=87.72u
XMNN SN RFN VSS VSS sg13_lv_nmos w=72u l=0.2u ng=24 ad=13.68p as=14.58p pd=81.12u ps=87.72u

* PMOS pair on PG
* 64/0.25 carries the 1.3 mA that the switches leave of each side. The channel is longer than the
* first circuit's 0.2 um for flicker noise and output conductance, and no longer, because its drain
* is on SP/SN (96/0.35 cost 0.8 dB of gain at ss_cold).
XMPP SP PG SDP VDD sg13_lv_pmos w=64u l=0.25u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
XMPN SN PG SDN VDD sg13_lv_pmos w=64u l=0.25u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* source degeneration
* about 15 ohm only: at 85 C and 1.08 V the pair carries 1.7 mA, and 100 ohm took PG to 0.10 V,
* where the error amplifier's pull-down leaves saturation and the loop lost 17 dB
XRDP VDD SDP VSS rppd w=24u l=0.5u b=0
XRDN VDD SDN VSS rppd w=24u l=0.5u b=0
.ends transconductor
