* Huenull common-mode error amplifier
.subckt cmfb_amp VDD VSS SP SN VREFS PG IBIAS

* bias mirror
* 10 uA from the bias cell; the tail is four copies for 40 uA
XMB IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT1 TAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT2 TAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT3 TAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT4 TAIL IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair
* PMOS in weak inversion keep VSG near 0.45 V, so the tail keeps headroom with inputs at 0.35 V.
* SP and SN each drive half of the sense side, which then sees their average. The sense devices
* are kept small because their gate capacitance sets the SP/SN pole at park.
XMIP SENSE SP TAIL VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMIN SENSE SN TAIL VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMIR PG VREFS TAIL VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* mirror load
* L = 1 um for output resistance, and short enough that the mirror pole stays near 2 GHz; PG is the high-impedance node and the dominant pole
XMLD SENSE SENSE VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLO PG SENSE VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* compensation
* 0.7 pF to VDD sets the dominant pole; 500 ohm in series puts a zero near 450 MHz for margin at park,
* where the switches are off and the loop gain is highest
XCC VDD CZ cap_cmim w=21.6u l=21.6u
XRZ CZ PG VSS rppd w=1u l=1.6u b=0
.ends cmfb_amp
