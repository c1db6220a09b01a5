* where the operating R_P of each code sits in the search's step from that code to the next
* in: vectors rp (CAL low) and rp_search (CAL high), ohm, 64 entries indexed by code
* out: half_share_min and half_share_max over codes 0 to 62 (0.5 is halfway)
* A search step that fails to fall would divide by zero or flip the share's sign, so it is refused.
if length(rp) = 64 and length(rp_search) = 64
let half_share_min = 1e9
let half_share_max = -1e9
let flat_steps = 0
let code = 0
while code < 63
  let search_step = rp_search[code] - rp_search[code + 1]
  if search_step > 0
    let share = (rp_search[code] - rp[code]) / search_step
    if share < half_share_min
      let half_share_min = share
    end
    if share > half_share_max
      let half_share_max = share
    end
  else
    let flat_steps = flat_steps + 1
  end
  let code = code + 1
end
if flat_steps > 0
  echo "Error: flat or rising steps of R_P with CAL high: $&flat_steps"
else
  print half_share_min half_share_max
end
else
  echo "Error: half-step measure needs 64 codes of rp and rp_search"
end
