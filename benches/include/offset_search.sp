* comparator offset by bisection of single decisions, each in its own transient
* in: .param vtrial (the differential input of the bit that is read, V), node cmp, and control
* variables lower and upper (search range, V), search_steps, trial_tran (arguments of tran),
* read_trial (s, when CMP holds the decision) and supply (V)
* out: offset_mv
* Bounds are shell variables because every tran opens a new plot. A CMP between 20 % and 80 % of
* the supply, or a result at either end of the range, gives no figure.
set search_low = $lower
set search_high = $upper
set search_failed = 0
repeat $search_steps
  let middle = ($search_low + $search_high)/2
  set trial = $&middle
  alterparam vtrial = $trial
  reset
  tran $trial_tran
  meas tran cmp_trial find v(cmp) at=$read_trial
  let level = cmp_trial/$supply
  if (level gt 0.2) and (level lt 0.8)
    echo "Error: CMP undecided at $&level of the supply for $trial V"
    set search_failed = 1
  end
  if level gt 0.5
    set search_high = $trial
  else
    set search_low = $trial
  end
end
if $search_failed eq 1
  echo "Error: offset search had undecided trials"
else
if $search_low eq $lower
  echo "Error: offset below the search range"
else
if $search_high eq $upper
  echo "Error: offset above the search range"
else
  let offset_mv = 1e3*($search_low + $search_high)/2
  print offset_mv
end
end
end
