* trim array figures from R_P and R_N at every code
* in: vectors rp and rn (ohm, 64 entries, indexed by code)
* out: rp_drop_bit0 to rp_drop_bit5 (each bit alone against code 0) and rp_drop_min_ohm, step_code32_pct,
* range_code0_pct and range_code63_pct (against R_N), rp_code32_ohm, rn_ohm, rp_monotonic_steps
* A short vector would index past its end, where ngspice quietly repeats the last entry, so anything
* but 64 codes is refused. The test is written so that a missing vector also lands on the refusal.
if length(rp) = 64 and length(rn) = 64
let rp_drop_bit0 = rp[0] - rp[1]
let rp_drop_bit1 = rp[0] - rp[2]
let rp_drop_bit2 = rp[0] - rp[4]
let rp_drop_bit3 = rp[0] - rp[8]
let rp_drop_bit4 = rp[0] - rp[16]
let rp_drop_bit5 = rp[0] - rp[32]
print rp_drop_bit0 rp_drop_bit1 rp_drop_bit2 rp_drop_bit3 rp_drop_bit4 rp_drop_bit5
let rp_drop_min_ohm = rp_drop_bit0
foreach bit 1 2 3 4 5
  if rp_drop_bit$bit < rp_drop_min_ohm
    let rp_drop_min_ohm = rp_drop_bit$bit
  end
end
print rp_drop_min_ohm

* step and range, against R_N as R0
let step_code32_pct = 100 * (rp[32] - rp[33]) / rn[32]
let range_code0_pct = 100 * (rp[0] - rn[0]) / rn[0]
let range_code63_pct = 100 * (rp[63] - rn[63]) / rn[63]
let rp_code32_ohm = rp[32]
let rn_ohm = rn[32]
print step_code32_pct range_code0_pct range_code63_pct rp_code32_ohm rn_ohm

* codes where R_P fails to fall
let rp_monotonic_steps = 0
let code = 1
while code < 64
  if rp[code] >= rp[code - 1]
    let rp_monotonic_steps = rp_monotonic_steps + 1
  end
  let code = code + 1
end
print rp_monotonic_steps
else
  echo "Error: trim measure needs 64 codes of rp and rn"
end
