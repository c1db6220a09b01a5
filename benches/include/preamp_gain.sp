* preamp differential gain from two settled bits of opposite sign
* in: vectors vin and vout (V, differential input and output) and read times read_pos, read_neg (s)
* out: preamp_gain
* Inputs less than 10 uV apart give no figure, because the ratio would be noise.
meas tran vin_pos find vin at=$&read_pos
meas tran vin_neg find vin at=$&read_neg
meas tran vout_pos find vout at=$&read_pos
meas tran vout_neg find vout at=$&read_neg
if abs(vin_neg - vin_pos) < 10u
  echo "Error: input steps by only $&vin_neg - $&vin_pos"
else
  let preamp_gain = (vout_neg - vout_pos)/(vin_neg - vin_pos)
  print preamp_gain
end
