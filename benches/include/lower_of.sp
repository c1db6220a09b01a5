* the lower of two figures, for a worst case that is the smaller one
* in: lower_a and lower_b
* out: lower
let lower = lower_a
if lower_b < lower_a
  let lower = lower_b
end
