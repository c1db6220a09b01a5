Tone amplitude measure: 3 mV at 10 MHz beside 5 mV at 20 MHz and 1 V of DC

V1 A 0 SIN(1 3m 10meg)
V2 S A SIN(0 5m 20meg 0 0 90)
RS S 0 1k
.control
tran 0.1n 250n
set w_from = 100n
set w_to = 200n
let sig = v(s)
set tone_f = 10e6
.include ../../benches/include/tone_amplitude.sp
let amplitude_10m = amplitude
set tone_f = 20e6
.include ../../benches/include/tone_amplitude.sp
let amplitude_20m = amplitude
print amplitude_10m amplitude_20m
.endc
.end
