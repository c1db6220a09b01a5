* core and bias with the LO running: a small in-phase tone at the LO frequency, flipped at 55 ns,
* for the commutation, and two tones 25 MHz apart for the second-order common mode at the loads
.param flo=2.14e9 tlo={1/flo} tedge=50p vlo=0.3 rs=50
.param tpeak={tedge/2 + tlo/4}
.param ain=10m atone=10m fa={flo + 100e6} fb={flo + 125e6}

VSUP VDD 0 {vdd}

* RF from 50 ohm per side at VBGM
VTONE TONE 0 SIN(0 {ain} {flo} 0 0 {90 - 360*flo*tpeak})
VPOL POL 0 PWL(0 1 54.5n 1 55.5n -1)
VTA TA 0 SIN(0 {atone} {fa})
VTB TB 0 SIN(0 {atone} {fb})
BRF RFD 0 V = v(POL)*v(TONE) + v(TA) + v(TB)
ERFP RFPX VBGM RFD 0 0.5
ERFN RFNX VBGM RFD 0 -0.5
RRFP RFPX RFP {rs}
RRFN RFNX RFN {rs}

* LO 0.3 V peak per side around VBLO, 40 ps 10-90 % edges, 50 ohm per side
ELOP LOPS 0 VBLO 0 1
ELON LONS 0 VBLO 0 1
VLOP LOPX LOPS PULSE({-vlo} {vlo} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
VLON LONX LONS PULSE({vlo} {-vlo} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
RLOP LOPX LOP {rs}
RLON LONX LON {rs}

XMIX VDD 0 RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL mixer_core
XBIAS VDD 0 CAL TEST BBP BBN VBGM VREFS VREFO VBLO IBCM IBPRE bias

.include include/idle.sp

* preamp input caps and channel filter
CFP BBP 0 3p
CFN BBN 0 3p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(bbp) v(bbn) v(rfp) v(rfn)
tran 1p 100n 0 8p
wrdata tones.dat v(bbp) v(bbn) v(rfp) v(rfn)
.endc
.end
