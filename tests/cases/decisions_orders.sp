Decision measure: right, +0.3 mV bit wrong, -0.3 mV bit wrong, and both swapped

* CMP levels read at 1440 ns (+0.3 mV bit) and 1840 ns (-0.3 mV bit)
VR CR 0 PWL(0 0 1050n 0 1051n 1.2 1450n 1.2 1451n 0)
VP CP 0 PWL(0 0 1450n 0 1451n 0)
VN CN 0 PWL(0 0 1050n 0 1051n 1.2)
VS CS 0 PWL(0 1.2 1050n 1.2 1051n 0 1450n 0 1451n 1.2)
RR CR 0 1k
RP CP 0 1k
RN CN 0 1k
RS CS 0 1k
.control
tran 1n 1850n
let supply_v = 1.2
let read_pos = 1440n
let read_neg = 1840n
let cmp_v = v(cr)
.include ../../benches/include/decisions.sp
let errors_right = decision_errors
let cmp_v = v(cp)
.include ../../benches/include/decisions.sp
let errors_pos_wrong = decision_errors
let pos_wrong_pos = decision_pos
let cmp_v = v(cn)
.include ../../benches/include/decisions.sp
let errors_neg_wrong = decision_errors
let neg_wrong_neg = decision_neg
let cmp_v = v(cs)
.include ../../benches/include/decisions.sp
let errors_swapped = decision_errors
print errors_right errors_pos_wrong pos_wrong_pos errors_neg_wrong neg_wrong_neg errors_swapped
.endc
.end
