* loop gain at one break by Middlebrook's double injection, for the static-LO and park loops
* in: for each state, vret_STATE and vfwd_STATE (returned and driven sides under voltage injection)
* and iret_STATE (share of a unit injected current that enters the returned side)
* out: t_static and t_park
foreach state static park
  let tv = -vret_$state/vfwd_$state
  let ti = iret_$state/(1 - iret_$state)
  let t_$state = (tv*ti - 1)/(tv + ti + 2)
end
