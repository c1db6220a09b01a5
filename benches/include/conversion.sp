* differential over common-mode output at one frequency, averaged over two states whose
* differential term may flip sign (the two static-LO polarities)
* in: vectors vd and vc, frequency fcm (Hz), windows wa_from, wa_to and wb_from, wb_to (s, whole periods)
* out: operating_conversion_db
if wb_to > time[length(time) - 1]
  echo "Error: conversion window ends at $&wb_to, after the run"
else
let cnv_dc = vd*cos(2*pi*fcm*time)
let cnv_ds = vd*sin(2*pi*fcm*time)
let cnv_cc = vc*cos(2*pi*fcm*time)
let cnv_cs = vc*sin(2*pi*fcm*time)
meas tran cnv_a_dcos avg cnv_dc from=$&wa_from to=$&wa_to
meas tran cnv_a_dsin avg cnv_ds from=$&wa_from to=$&wa_to
meas tran cnv_a_ccos avg cnv_cc from=$&wa_from to=$&wa_to
meas tran cnv_a_csin avg cnv_cs from=$&wa_from to=$&wa_to
meas tran cnv_b_dcos avg cnv_dc from=$&wb_from to=$&wb_to
meas tran cnv_b_dsin avg cnv_ds from=$&wb_from to=$&wb_to
meas tran cnv_b_ccos avg cnv_cc from=$&wb_from to=$&wb_to
meas tran cnv_b_csin avg cnv_cs from=$&wb_from to=$&wb_to
let cnv_d = sqrt(((cnv_a_dcos + cnv_b_dcos)/2)^2 + ((cnv_a_dsin + cnv_b_dsin)/2)^2)
let cnv_c = (sqrt(cnv_a_ccos^2 + cnv_a_csin^2) + sqrt(cnv_b_ccos^2 + cnv_b_csin^2))/2
let operating_conversion_db = 20*log10(cnv_d/cnv_c)
print operating_conversion_db
end
