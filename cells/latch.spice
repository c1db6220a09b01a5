* Huenull comparator StrongARM latch with NOR hold latch
.subckt latch VDD VSS INP INN STROBE CMP

* tail
* minimum length for a fast turn-on at the strobe edge
XM0 TAIL STROBE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* input pair
* 10/0.8 (8 um2) for about 2 mV of pair offset, which the preamp gain divides down
XM1 XP INP TAIL VSS sg13_lv_nmos w=10u l=0.8u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XM2 XN INN TAIL VSS sg13_lv_nmos w=10u l=0.8u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* cross-coupled pair
* L = 0.3 um keeps their mismatch small against the input pair's
XM3 OA OB XP VSS sg13_lv_nmos w=2u l=0.3u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XM4 OB OA XN VSS sg13_lv_nmos w=2u l=0.3u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XM5 OA OB VDD VDD sg13_lv_pmos w=2u l=0.3u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XM6 OB OA VDD VDD sg13_lv_pmos w=2u l=0.3u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* precharge
* minimum length for a fast reset; the inner nodes are precharged too, against memory
XM7 OA STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 OB STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM9 XP STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM10 XN STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output buffers
* OA and OB each drive one equal inverter. Driving the hold latch directly loaded them by
* its state and gave about 5 mV of hysteresis.
XIAN SA OA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIAP SA OA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIBN SB OB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIBP SB OB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* hold latch
* NOR pair: SB high (INP below INN) sets Q, SA high clears it, both low hold
XNA1 Q SA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XNA2 Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XNA3 PQ SA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XNA4 Q QB PQ VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XNB1 QB SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XNB2 QB Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XNB3 PQB SB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XNB4 QB Q PQB VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* output
* CMP = not QB, and an equal inverter on Q keeps the two sides loaded alike
XIO1 CMP QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIO2 CMP QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XID1 QD Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XID2 QD Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
.ends latch
