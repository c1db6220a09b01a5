* settling time after an edge: the last time between the edge and the end of the window at which
* the signal lies further than the band from its value at the end of the window
* in: vector sig, and t_edge, t_end (s) and band (in the unit of sig)
* out: settle_ns
if t_end > time[length(time) - 1]
  echo "Error: settling window ends at $&t_end, after the run"
else
meas tran settle_final find sig at=$&t_end
let settle_out = (abs(sig - settle_final) gt band)*(time ge t_edge)*(time le t_end)
let settle_last = vecmax(settle_out*time)
let settle_ns = 1e9*(settle_last - t_edge)
if settle_last < t_edge
  let settle_ns = 0
end
end
