* transconductance of one side from a 1 mV gate step, and its product with the load
* in: an operating point with source vgstep at 0 from node gp to gate node gn, source vtn (that side's
* drain) and vector load_ohm; steps vgstep, runs op, and leaves vgstep at 0 again
* out: gm_ms, gm_r0
* A step that did not reach the gate (no vgstep to alter) would read as gm = 0, so it is refused.
let current_before = i(vtn)
set current_before = "$&current_before"
set load_ohm = "$&load_ohm"
alter vgstep dc = 1m
op
let gate_step = v(gn) - v(gp)
if gate_step > 0.999m and gate_step < 1.001m
  let gm_ms = (i(vtn) - $current_before) / 1m * 1000
  let gm_r0 = gm_ms / 1000 * $load_ohm
  print gm_ms gm_r0
else
  echo "Error: the 1 mV gate step did not reach gn"
end
alter vgstep dc = 0
