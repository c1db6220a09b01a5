* preamp and latch: threshold after auto-zero, by bisection of single decisions
.include ../../benches/include/comparator_rig.sp

.options method=gear reltol=1e-4
.control
set num_threads=1
* trtol back to 7 and a 2 ns largest step, as in the comparator bench
set xtrtol=7

* Five decisions bisect +-0.8 mV to 50 uV, on the comparator bench's grid.
set lower = -0.8e-3
set upper = 0.8e-3
set search_steps = 5
set trial_tran = ( 0.1n 1100n 0 2n )
set read_trial = 1090n
set supply = @VDD@
.include ../../benches/include/offset_search.sp
.endc
.end
