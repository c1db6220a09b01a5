* code 32 with the calibration idle, through 1 kohm as from the logic's buffers
.param test=0 cal=0 park=0
RT0 T0 0 1k
RT1 T1 0 1k
RT2 T2 0 1k
RT3 T3 0 1k
RT4 T4 0 1k
RT5 T5 VDD 1k
VCAL CALS 0 {cal*vdd}
RCAL CALS CAL 1k
VTEST TESTS 0 {test*vdd}
RTEST TESTS TEST 1k
VPARK PARKS 0 {park*vdd}
RPARK PARKS PARK 1k
RAZ AZ 0 1k
RSTROBE STROBE 0 1k

* channel filter input and comparator output load
CFP BBP 0 0.5p
CFN BBN 0 0.5p
CCMP CMP 0 5f
