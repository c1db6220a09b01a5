Trim measure: as trim_linear, but code 10 equals code 9 and code 32 sits 0.7 ohm below code 0

vdd vdd 0 1.2
rp vdd bbp 1500
rn vdd bbn 1450
iload_p bbp 0 0.3m
iload_n bbn 0 0.3m
.control
set num_threads=1
destroy all
setplot const
let rp = vector(64)
let rn = vector(64)
let code = 0
while code < 64
  let value = 1500 - 2 * code
  if code = 10
    let value = 1482
  end
  if code = 32
    let value = 1499.3
  end
  alter rp = $&value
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
.include ../../benches/include/trim_measure.sp
.endc
.end
