* amplitude of one frequency in a transient, by correlation over a window of whole periods
* in: vector sig, and control variables tone_f (Hz), w_from and w_to (s)
* out: amplitude (peak, in the unit of sig)
let tone_c = sig*cos(2*pi*$tone_f*time)
let tone_s = sig*sin(2*pi*$tone_f*time)
meas tran tone_ci integ tone_c from=$w_from to=$w_to
meas tran tone_si integ tone_s from=$w_from to=$w_to
let amplitude = 2*sqrt(tone_ci^2 + tone_si^2)/($w_to - $w_from)
