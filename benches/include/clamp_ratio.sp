* loop gain from one injection, run once with the loop closed and once with its control node held at
* AC ground. Holding the sensed node would leave nothing to return (it is the only way round the
* loop), so by Blackman's impedance formula the closed response is the held one over 1 + T.
* in: for each state, vc_STATE and vd_STATE (closed and held responses at the sensed node)
* out: t_STATE, for loop_margin.sp
foreach state static park
  let t_$state = vd_$state/vc_$state - 1
end
