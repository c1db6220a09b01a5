Leg mismatch measure: 99 uA on P and 101 uA on N give -2 %

vdd vdd 0 1.2
vlp vdd lpt 0
vln vdd lnt 0
rlp lpt bbp 1.2k
rln lnt bbn 1.2k
ilp bbp 0 99u
iln bbn 0 101u
.control
set num_threads=1
op
.include ../../benches/include/leg_mismatch.sp
.endc
.end
