Settle measure: one node settles as 1 - exp(-t/1us), another is flat, so 1 % is reached at 4.605 us

VS S 0 dc 1
RS S A 1k
CA A 0 1n
VB B 0 dc 0.5
RB B 0 1k
.control
tran 2n 20u 0 5n uic
set settle_nodes = ( b a )
.include ../../benches/include/settle.sp
.endc
.end
