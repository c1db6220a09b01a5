Offset search on an ideal comparator that switches at -0.23 mV

.param vtrial=0.3m
VVD VD 0 PWL(0 -3m 710n -3m 711n {vtrial})
BCMP CMP 0 V = 0.6*(1 + tanh((v(vd) - (-0.23m))/1u))
RVD VD 0 1k
RCMP CMP 0 1k
.control
set lower = -1.6e-3
set upper = 1.6e-3
set search_steps = 7
set trial_tran = ( 1n 1100n )
set read_trial = 1090n
set supply = 1.2
.include ../../benches/include/offset_search.sp
.endc
.end
