* bench drivers: RF from 50 ohm per side at VBGM, LO static or parked from 50 ohm per side around VBLO
.param rs=50 vlo=0.3
ERFP RFPS 0 VBGM 0 1
ERFN RFNS 0 VBGM 0 1
ERFPD RFPX RFPS RFD 0 0.5
ERFND RFNX RFNS RFD 0 -0.5
RRFP RFPX RFP {rs}
RRFN RFNX RFN {rs}
ELOP LOPS 0 VBLO 0 1
ELON LONS 0 VBLO 0 1
VLOP LOPX LOPS dc {vlo*(1-park)}
VLON LONX LONS dc {-vlo*(1-park)}
RLOP LOPX LOP {rs}
RLON LONX LON {rs}
