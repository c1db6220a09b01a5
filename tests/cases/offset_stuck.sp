Offset search on a comparator stuck high, which must fail

.param vtrial=0.3m
VVD VD 0 PWL(0 -3m 710n -3m 711n {vtrial})
VCMP CMP 0 1.2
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
