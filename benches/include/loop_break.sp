* loop gain at a break point from two injections (Middlebrook's double injection in Tian's form)
* A series source of 1 between the driving side and the loop's input side gives vg at the input
* side, so T_v = (1 - vg)/vg. A current of 1 into the driving side gives ig into the input side, so
* T_i = (1 - ig)/ig. Loading on either side drops out of T = (T_v T_i - 1)/(T_v + T_i + 2).
* in: vg_STATE and ig_STATE for the static and park states
* out: t_STATE, for loop_margin.sp
foreach state static park
  let tv = (1 - vg_$state)/vg_$state
  let ti = (1 - ig_$state)/ig_$state
  let t_$state = (tv*ti - 1)/(tv + ti + 2)
end
