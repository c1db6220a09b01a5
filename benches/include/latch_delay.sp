* latch delay, from the last STROBE rise before CMP first changes to that change
* in: vectors strobe_v and cmp_v (V), supply level supply_v (V), strobe_count (STROBE pulses in
* the run) and edge_after (s, CMP changes before it are ignored)
* out: latch_delay_ns
let threshold = supply_v/2
let cmp_edge = -1
meas tran cmp_edge when cmp_v=$&threshold td=$&edge_after cross=1
if cmp_edge < edge_after
  echo "Error: CMP does not change after $&edge_after"
else
  let strobe_edge = -1
  let pulse = 1
  while pulse <= strobe_count
    let strobe_at = -1
    meas tran strobe_at when strobe_v=$&threshold rise=$&pulse
    if strobe_at < 0
      echo "Error: STROBE rise $&pulse missing"
      let strobe_edge = -1
      break
    end
    if strobe_at < cmp_edge
      let strobe_edge = strobe_at
    end
    let pulse = pulse + 1
  end
  if strobe_edge < 0
    echo "Error: no STROBE rise before CMP changes"
  else
    let latch_delay_ns = 1e9*(cmp_edge - strobe_edge)
    print latch_delay_ns
  end
end
