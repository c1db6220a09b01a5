* Huenull comparator StrongARM latch with NOR hold latch
.subckt latch VDD VSS INP INN STROBE CMP

* strobe buffers
* The precharge devices must be off before the tail conducts. On a slow STROBE edge the two
* overlapped and the precharge mismatch gave about 1 mV of latch offset, so the precharge
* gates take the buffered STP and the tail takes STT, two inverters later.
XIS1N SN1 STROBE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIS1P SN1 STROBE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIS2N STP SN1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIS2P STP SN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIS3N SN3 STP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIS3P SN3 STP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XIS4N STT SN3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XIS4P STT SN3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* tail
* minimum length for a fast turn-on, twice the first cut's width for the larger pair
XM0 TAIL STT VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* input pair
* 32/1.5 (48 um2) for 0.8 mV of pair offset, which the preamp gain divides down
XM1 XP INP TAIL VSS sg13_lv_nmos w=32u l=1.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM2 XN INN TAIL VSS sg13_lv_nmos w=32u l=1.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* cross-coupled pair
* Their mismatch reaches the inputs as kickback onto the preamp's output caps, so they are
* sized for area rather than speed. The latch delay stays near 1 ns.
XM3 OA OB XP VSS sg13_lv_nmos w=12u l=0.8u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XM4 OB OA XN VSS sg13_lv_nmos w=12u l=0.8u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XM5 OA OB VDD VDD sg13_lv_pmos w=8u l=0.6u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XM6 OB OA VDD VDD sg13_lv_pmos w=8u l=0.6u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* precharge
* minimum length for a fast reset; the inner nodes are precharged too, against memory
XM7 OA STP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 OB STP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM9 XP STP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM10 XN STP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
