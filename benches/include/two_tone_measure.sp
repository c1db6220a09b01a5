* two-tone IM2: each tone at the pins, the product at the difference frequency in the differential
* output and the load common mode, and the input intercept from the in-phase conversion gain
* in: vectors outd, cm and pind, gain (V/V); control variables f_a and f_b (Hz), w_from and w_to
* (s, whole periods of both tones and of their difference)
* out: tone_a_mv, tone_b_mv, im2_diff_uv, im2_cm_uv, diff_2x_uv, cm_2x_uv and iip2_dbm
* Control variables keep six significant digits, so the window ends must be round numbers, or the
* window stops holding whole periods and the load's DC level leaks into the product.
unlet two_tone_inputs
let two_tone_inputs = length(outd) + length(cm) + length(pind) + length(gain)
if two_tone_inputs > 0
if $w_to > time[length(time) - 1]
  echo "Error: two-tone window ends at $w_to, after the run"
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

* Two tones of peak A_a and A_b give G A_a A_b / A_ip at the difference frequency; the intercept's
* power is that of a 100 ohm differential source.
let ip2_v = gain*tone_a_mv*tone_b_mv*1e-6/(im2_diff_uv*1e-6)
let iip2_dbm = 10*log10(ip2_v^2/200/1e-3)
print tone_a_mv tone_b_mv im2_diff_uv im2_cm_uv diff_2x_uv cm_2x_uv iip2_dbm
end
else
  echo "Error: two-tone measure needs vectors outd, cm, pind and gain"
end
