* bench drivers with the LO running: RF tone (by default at the LO frequency, in phase at the pins, and
* flipped at 200 ns), LO 0.3 V peak per side around VBLO with 40 ps 10-90 % edges, 50 ohm per side
.param flo=2.14e9 tlo={1/flo} tedge=50p vlo=0.3 arf=10m rs=50 rnoisy=1 ftone=2.14e9 tflip=200n
.param arf2=0 ftone2=2.16e9
* centre of the LO's high phase, where the tone peaks
.param tpeak={tedge/2 + tlo/4}
VTONE TONE 0 SIN(0 1 {ftone} 0 0 {90 - 360*flo*tpeak})
VPOL POL 0 PWL(0 1 {tflip - 0.5n} 1 {tflip + 0.5n} -1)
* a second tone, off by default, for the IM2 bench
VTONE2 TONE2 0 SIN(0 1 {ftone2})
BRF RFT 0 V = {arf}*v(POL)*v(TONE) + {arf2}*v(TONE2)
* zero-volt input reference for .noise
VNZ RFD RFT dc 0 ac 1
ERFP RFPS 0 VBGM 0 1
ERFN RFNS 0 VBGM 0 1
ERFPD RFPX RFPS RFD 0 0.5
ERFND RFNX RFNS RFD 0 -0.5
RRFP RFPX RFP {rs} noisy={rnoisy}
RRFN RFNX RFN {rs} noisy={rnoisy}
ELOP LOPS 0 VBLO 0 1
ELON LONS 0 VBLO 0 1
* Before the first edge LOP sits low and LON high, which is the static LO of .op and .noise.
VLOP LOPX LOPS PULSE({-vlo} {vlo} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
VLON LONX LONS PULSE({vlo} {-vlo} 0 {tedge} {tedge} {tlo/2 - tedge} {tlo})
RLOP LOPX LOP {rs}
RLON LONX LON {rs}

* differential probes
EOUT OUTD 0 BBP BBN 1
EPIN PIND 0 RFP RFN 1
