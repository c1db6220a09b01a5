Huenull trim array, R_P against code at DC

* supply and trim levels
* each bit comes from an ideal level through 1 kohm, standing in for the calibration logic output
vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
rb0 b0 t0 1k
rb1 b1 t1 1k
rb2 b2 t2 1k
rb3 b3 t3 1k
rb4 b4 t4 1k
rb5 b5 t5 1k

* load and trim array
xload vdd topp topn bbp bbn 0 load
xtrim vdd 0 topp topn t0 t1 t2 t3 t4 t5 trim_array

* load current
* 0.30 mA per side, the current of the on switch with the LO running
iload_p bbp 0 0.3m
iload_n bbn 0 0.3m

.control
set num_threads=1
op
set high = "$&v(vdd)"
destroy all
setplot const
let rp = vector(64)
let rn = vector(64)
let code = 0

* all 64 codes
while code < 64
  let bits = code
  foreach source vb0 vb1 vb2 vb3 vb4 vb5
    let level = $high * (bits % 2)
    alter $source dc = $&level
    let bits = floor(bits / 2)
  end
  op
  let resistance = (v(vdd) - v(bbp)) / 0.3m
  set rp_now = "$&resistance"
  let resistance = (v(vdd) - v(bbn)) / 0.3m
  set rn_now = "$&resistance"
  destroy all
  setplot const
  let rp[code] = $rp_now
  let rn[code] = $rn_now
  let code = code + 1
end

* each bit alone against code 0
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

* monotonicity
let rp_monotonic_steps = 0
let code = 1
while code < 64
  if rp[code] >= rp[code - 1]
    let rp_monotonic_steps = rp_monotonic_steps + 1
  end
  let code = code + 1
end
print rp_monotonic_steps
.endc
.end
