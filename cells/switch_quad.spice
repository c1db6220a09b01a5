* Huenull double-balanced switching quad
.subckt switch_quad SP SN LOP LON BBP BBN VSS

* switch pairs
* 16/0.13 at 0.3 mA: a wider switch adds SP/SN capacitance and a longer dead zone at the LO crossing
* The inner diffusion is put on SP/SN because their capacitance sets the current division at 2.14 GHz.
XMSPP SP LOP BBP VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMSPN SP LON BBN VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMSNP SN LOP BBN VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMSNN SN LON BBP VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
.ends switch_quad
