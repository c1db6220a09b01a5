Leg measures with the N load source missing, which must fail

vdd vdd 0 1.2
vlp vdd lpt 0
rlp lpt bbp 1.2k
rln vdd bbn 1.2k
ilp bbp 0 101u
iln bbn 0 99u
.control
set num_threads=1
op
.include ../../benches/include/leg_mismatch.sp
.include ../../benches/include/leg_off.sp
.endc
.end
