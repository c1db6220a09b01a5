* code 32 through 1 kohm as from the logic's buffers, calibration idle
RT0 T0 0 1k
RT1 T1 0 1k
RT2 T2 0 1k
RT3 T3 0 1k
RT4 T4 0 1k
RT5 T5 VDD 1k
RCAL CAL 0 1k
RTEST TEST 0 1k
RPARK PARK 0 1k
RIBPRE IBPRE 0 1meg
