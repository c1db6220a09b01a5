* phase margin and common-mode attenuation of the static-LO and park loops
* in: vectors t_static and t_park (loop gain against frequency)
* out: phase_margin_deg and attenuation_db (|1 + T| at 1 MHz), the worse of the two states, and each
* state's margin and unity-gain frequency (pm_STATE, crossing_mhz_STATE). A loop that has latched to a
* rail has no gain left, so its |1 + T| is near 0 dB. A state whose loop is positive at low
* frequency, or never crosses unity, has no margin and says so, and then the loop has no
* phase_margin_deg. A loop gain below -1 at low frequency is an operating point that cannot hold,
* so it gives no attenuation either.
let worst_pm = 1e9
let margins = 0
let unstable = 0
foreach state static park
  let tl = t_$state
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let tf = real(frequency)
  let n = length(tmag)
  if real(tl[0]) < 0
    echo "loop_$state: positive at low frequency"
    if real(tl[0]) <= -1
      let unstable = 1
    end
  else
    let k = 0
    let found = 0
    while k < n - 1
      if tmag[k] >= 1
        if tmag[k+1] < 1
          let frac = (tmag[k] - 1)/(tmag[k] - tmag[k+1])
          let pm_$state = 180 + tph[k] + frac*(tph[k+1] - tph[k])
          let crossing_mhz_$state = tf[k]*(tf[k+1]/tf[k])^frac/1e6
          let found = 1
          break
        end
      end
      let k = k + 1
    end
    if found > 0
      print pm_$state
      print crossing_mhz_$state
      let margins = margins + 1
      if pm_$state < worst_pm
        let worst_pm = pm_$state
      end
    else
      echo "loop_$state: never crosses unity"
    end
  end
end
if margins = 2
  let phase_margin_deg = worst_pm
  print phase_margin_deg
end
let attenuation_db = 1e9
foreach state static park
  let one_plus_t = mag(1 + t_$state)
  meas ac loop_att_$state find one_plus_t at=1e6
  let att_loop = 20*log10(loop_att_$state)
  if att_loop < attenuation_db
    let attenuation_db = att_loop
  end
end
if unstable = 0
  print attenuation_db
end
