* preamp and latch: threshold after auto-zero, by bisection of single decisions
.include ../../benches/include/comparator_rig.sp

.options method=gear reltol=1e-4
.control
set num_threads=1

* Six decisions bisect +-1.6 mV to 50 uV.
set lower = -1.6e-3
set upper = 1.6e-3
set search_steps = 6
set trial_tran = ( 0.1n 1100n 0 1n )
set read_trial = 1090n
set supply = @VDD@
.include ../../benches/include/offset_search.sp
.endc
.end
