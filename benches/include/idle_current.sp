* preamp supply current while idle, averaged over a window of a transient
* in: vector idle_i (A, into the preamp) and window w_from, w_to (s)
* out: preamp_idle_ua
* A window past the end of the run would be averaged over what there is, so it is refused.
if w_to > time[length(time) - 1]
  echo "Error: idle window ends at $&w_to, after the run"
else
  meas tran idle_a avg idle_i from=$&w_from to=$&w_to
  let preamp_idle_ua = 1e6*idle_a
  print preamp_idle_ua
end
