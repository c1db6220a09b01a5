Huenull conversion gain: in-phase RF tone at the LO frequency, polarity flipped at 200 ns

.param flo=2.14e9 tlo={1/flo} tedge=50p vlo=0.3 arf=10m rs=50
* centre of the LO's high phase, where the tone peaks so that it is in phase at the pins
.param tpeak={tedge/2 + (tlo/2 - tedge)/2 + tedge/2}

* supply
VSUP VDD 0 {vdd}

* RF driver, 50 ohm per side at VBGM, tone in phase with LO and flipped at 200 ns
VTONE TONE 0 SIN(0 1 {flo} 0 0 {90 - 360*flo*tpeak})
VPOL POL 0 PWL(0 1 199.5n 1 200.5n -1)
BRF RFD 0 V = {arf}*v(POL)*v(TONE)
ERFP RFPS 0 VBGM 0 1
ERFN RFNS 0 VBGM 0 1
ERFPD RFPX RFPS RFD 0 0.5
ERFND RFNX RFNS RFD 0 -0.5
RRFP RFPX RFP {rs}
RRFN RFNX RFN {rs}

* LO driver, 0.3 V peak per side around VBLO, 40 ps 10-90 % edges, 50 ohm per side
ELOP LOPS 0 VBLO 0 1
ELON LONS 0 VBLO 0 1
VLOP LOPX LOPS PULSE({-vlo} {vlo} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
VLON LONX LONS PULSE({vlo} {-vlo} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
RLOP LOPX LOP {rs}
RLON LONX LON {rs}

* code 32, calibration idle, through 1 kohm as from the logic's buffers
RT0 T0 0 1k
RT1 T1 0 1k
RT2 T2 0 1k
RT3 T3 0 1k
RT4 T4 0 1k
RT5 T5 VDD 1k
RCAL CAL 0 1k
RTEST TEST 0 1k
RAZ AZ 0 1k
RSTROBE STROBE 0 1k

.include ../cells/mixer.spice
.include ../cells/huenull.spice

XDUT VDD 0 RFP RFN LOP LON BBP BBN VBGM VBLO T0 T1 T2 T3 T4 T5 CAL TEST AZ STROBE CMP huenull

* channel filter input
CFP BBP 0 0.5p
CFN BBN 0 0.5p
CCMP CMP 0 5f

* differential probes
EOUT OUTD 0 BBP BBN 1
EPIN PIND 0 RFP RFN 1

.options method=gear reltol=1e-4
.save v(outd) v(pind) v(bbp) i(vsup)
.tran 1p 400n 0 2p

.meas tran vout_pos avg v(outd) from=170n to=200n
.meas tran vout_neg avg v(outd) from=370n to=400n
.meas tran rf_pp pp v(pind) from=100n to=190n
.meas tran gain_db param='20*log10(abs(vout_pos - vout_neg)/rf_pp)'
.meas tran supply_ma avg i(vsup) from=100n to=190n
.end
