* two-tone IM2: each tone at the pins, the product at the difference frequency in the differential
* output and the load common mode, and the input intercept from the in-phase conversion gain
* in: vectors outd, cm and pind, gain (V/V); control variables f_a and f_b (Hz), w_from and w_to
* (s, whole periods of both tones and of their difference)
* out: tone_a_mv, tone_b_mv, im2_diff_uv, im2_cm_uv, diff_2x_uv, cm_2x_uv, iip2_dbm and iip2_bound
* Control variables keep six significant digits, so the window ends must be round numbers, or the
* window stops holding whole periods and the load's DC level leaks into the product.
unlet two_tone_inputs
let two_tone_inputs = length(outd) + length(cm) + length(pind) + length(gain)
if two_tone_inputs > 0
if $w_to > time[length(time) - 1]
  echo "Error: two-tone window ends at $w_to, after the run"
else
if $f_b <= $f_a
  echo "Error: two-tone tones at $f_a and $f_b Hz, the second not above the first"
else
let im2_f = $f_b - $f_a
let im2_f2 = 2*im2_f

* tones at the pins
meas tran pin_mean avg pind from=$w_from to=$w_to
let sig = pind - pin_mean
set tone_f = $f_a
.include tone_amplitude.sp
let tone_a_mv = 1e3*amplitude
set tone_f = $f_b
.include tone_amplitude.sp
let tone_b_mv = 1e3*amplitude

* product at the difference frequency, and at twice it, where nothing of second order lands
meas tran diff_mean avg outd from=$w_from to=$w_to
let sig = outd - diff_mean
set tone_f = $&im2_f
.include tone_amplitude.sp
let im2_diff_uv = 1e6*amplitude
set tone_f = $&im2_f2
.include tone_amplitude.sp
let diff_2x_uv = 1e6*amplitude
meas tran cm_mean avg cm from=$w_from to=$w_to
let sig = cm - cm_mean
set tone_f = $&im2_f
.include tone_amplitude.sp
let im2_cm_uv = 1e6*amplitude
set tone_f = $&im2_f2
.include tone_amplitude.sp
let cm_2x_uv = 1e6*amplitude

* A product less than 10 dB above the 2x bin can't be told from the numerical floor. It is then
* taken at that 10 dB line, and the intercept is a lower bound (iip2_bound = 1).
let floor_line_uv = sqrt(10)*diff_2x_uv
let iip2_bound = im2_diff_uv lt floor_line_uv
let im2_used_uv = im2_diff_uv
if iip2_bound
  let im2_used_uv = floor_line_uv
end

* Two tones of peak A_a and A_b give G A_a A_b / A_ip at the difference frequency; the intercept's
* power is that of a 100 ohm differential source.
let ip2_v = gain*tone_a_mv*tone_b_mv*1e-6/(im2_used_uv*1e-6)
let iip2_dbm = 10*log10(ip2_v^2/200/1e-3)
print tone_a_mv tone_b_mv im2_diff_uv im2_cm_uv diff_2x_uv cm_2x_uv iip2_dbm iip2_bound
end
end
else
  echo "Error: two-tone measure needs vectors outd, cm, pind and gain"
end
