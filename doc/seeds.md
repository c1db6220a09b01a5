# IIP2 over 100 seeds

`make seeds` runs the model bench over 100 mismatch seeds at tt and at ss_cold, the corner whose 8 samples read lowest in CI, and summarises them with doc/scripts/seeds.tcl. It runs outside CI, because it takes about 200 model runs of about a minute each.

The run behind this table was `signoff sim signoff/huenull.toml model --corner tt,ss_cold --samples 100 -j 3 --out build/seeds` on the tree of commit b39c93b, followed by `tclsh doc/scripts/seeds.tcl build/seeds/spec/model tt ss_cold`. All figures are the model's, with its parameters from block simulations of the extracted core and the comparator in each seed.

| Corner | Samples | IIP2 lowest (dBm) | mean | sigma | yield at 60 dBm | eps + L after trim, largest (%) |
|---|---|---|---|---|---|---|
| tt | 100 | 78.09 | 88.37 | 8.16 | 1.000 | 0.4708 |
| ss_cold | 100 | 76.58 | 86.10 | 7.16 | 1.000 | 0.4343 |

Every seed meets the specification's 60 dBm and the 70 dBm stretch goal on the model, and the lowest seed keeps 16.6 dB to the limit. The distribution is not normal: IIP2 grows without bound as eps + L passes through zero (119.5 dBm at best), so the sigma says little and the lowest value is the figure to read. The six lowest seeds are those whose switch pairs' offsets leave eps at 0.35 to 0.42 % in magnitude.

The long two-tone transient of the whole circuit at tt does not confirm the model (doc/two_tone.md): it reads 41.9 dBm at the calibrated code without mismatch, because the drawn core makes a differential product that eps + L does not hold. This yield is therefore the model's, and says nothing of that term.
