* differential over common-mode output at one frequency, averaged over two states whose
* differential term may flip sign (the two static-LO polarities)
* in: vectors vd and vc, frequency fcm (Hz), windows wa_from, wa_to and wb_from, wb_to (s, whole periods)
* out: operating_conversion_db
* Each window's mean comes off first, as in the imbalance measure.
if wb_to > time[length(time) - 1]
  echo "Error: conversion window ends at $&wb_to, after the run"
else
meas tran cnv_a_dmean avg vd from=$&wa_from to=$&wa_to
meas tran cnv_a_cmean avg vc from=$&wa_from to=$&wa_to
meas tran cnv_b_dmean avg vd from=$&wb_from to=$&wb_to
meas tran cnv_b_cmean avg vc from=$&wb_from to=$&wb_to
let cnv_adc = (vd - cnv_a_dmean)*cos(2*pi*fcm*time)
let cnv_ads = (vd - cnv_a_dmean)*sin(2*pi*fcm*time)
let cnv_acc = (vc - cnv_a_cmean)*cos(2*pi*fcm*time)
let cnv_acs = (vc - cnv_a_cmean)*sin(2*pi*fcm*time)
let cnv_bdc = (vd - cnv_b_dmean)*cos(2*pi*fcm*time)
let cnv_bds = (vd - cnv_b_dmean)*sin(2*pi*fcm*time)
let cnv_bcc = (vc - cnv_b_cmean)*cos(2*pi*fcm*time)
let cnv_bcs = (vc - cnv_b_cmean)*sin(2*pi*fcm*time)
meas tran cnv_a_dcos avg cnv_adc from=$&wa_from to=$&wa_to
meas tran cnv_a_dsin avg cnv_ads from=$&wa_from to=$&wa_to
meas tran cnv_a_ccos avg cnv_acc from=$&wa_from to=$&wa_to
meas tran cnv_a_csin avg cnv_acs from=$&wa_from to=$&wa_to
meas tran cnv_b_dcos avg cnv_bdc from=$&wb_from to=$&wb_to
meas tran cnv_b_dsin avg cnv_bds from=$&wb_from to=$&wb_to
meas tran cnv_b_ccos avg cnv_bcc from=$&wb_from to=$&wb_to
meas tran cnv_b_csin avg cnv_bcs from=$&wb_from to=$&wb_to
let cnv_d = sqrt(((cnv_a_dcos + cnv_b_dcos)/2)^2 + ((cnv_a_dsin + cnv_b_dsin)/2)^2)
let cnv_c = (sqrt(cnv_a_ccos^2 + cnv_a_csin^2) + sqrt(cnv_b_ccos^2 + cnv_b_csin^2))/2
let operating_conversion_db = 20*log10(cnv_d/cnv_c)
print operating_conversion_db
end
