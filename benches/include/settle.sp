* settling time: the last time any listed node lies outside 1 % of its final value
* in: control variable settle_nodes (node names)
* out: settle_us
let settle = 0
foreach node $settle_nodes
  let sig = v($node)
  let last = length(sig) - 1
  let err = abs(sig/sig[last] - 1)
  let k = last
  while k > 0
    if err[k] > 0.01
      break
    end
    let k = k - 1
  end
  if time[k] > settle
    let settle = time[k]
  end
end
let settle_us = settle*1e6
print settle_us
