* wrong decisions of the +0.3 mV and -0.3 mV bits, CMP read once it holds
* in: vector cmp_v (V), supply level supply_v (V) and read times read_pos, read_neg (s)
* out: decision_pos and decision_neg (1 for CMP high), and decision_errors
* CMP between 20 % and 80 % of the supply has not decided, so it gives no figure.
let run_end = time[length(time) - 1]
if read_pos > run_end
  echo "Error: decision read at $&read_pos, after the run"
else
if read_neg > run_end
  echo "Error: decision read at $&read_neg, after the run"
else
  meas tran cmp_pos find cmp_v at=$&read_pos
  meas tran cmp_neg find cmp_v at=$&read_neg
  let level_pos = cmp_pos/supply_v
  let level_neg = cmp_neg/supply_v
  let undecided = ((level_pos gt 0.2) and (level_pos lt 0.8)) or ((level_neg gt 0.2) and (level_neg lt 0.8))
  if undecided
    echo "Error: CMP undecided, at $&level_pos and $&level_neg of the supply"
  else
    let decision_pos = level_pos gt 0.5
    let decision_neg = level_neg gt 0.5
    let decision_errors = (1 - decision_pos) + decision_neg
    print decision_pos decision_neg decision_errors
  end
end
end
