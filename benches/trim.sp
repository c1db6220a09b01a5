Huenull trim array, R_P against code at DC, in operation and while the search decides

* supply and trim levels
* each bit comes from an ideal level through 1 kohm, standing in for the calibration logic output
vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
rb0 b0 t0 1k
rb1 b1 t1 1k
rb2 b2 t2 1k
rb3 b3 t3 1k
rb4 b4 t4 1k
rb5 b5 t5 1k
vcal cal 0 0

* load and trim array
xload vdd topp topn bbp bbn 0 load
xtrim vdd 0 topp topn t0 t1 t2 t3 t4 t5 cal trim_array

* load current
* 0.30 mA per side, the current of the on switch with the LO running
iload_p bbp 0 0.3m
iload_n bbn 0 0.3m

.control
set num_threads=1
op
set high = "$&v(vdd)"
destroy all
setplot const
let rp = vector(64)
let rn = vector(64)
let rp_search = vector(64)

* all 64 codes, CAL low (operation) and then CAL high (search)
foreach cal_level 0 $high
  alter vcal dc = $cal_level
  let code = 0
  while code < 64
    let bits = code
    foreach source vb0 vb1 vb2 vb3 vb4 vb5
      let level = $high * (bits % 2)
      alter $source dc = $&level
      let bits = floor(bits / 2)
    end
    op
    let resistance_p = (v(vdd) - v(bbp)) / 0.3m
    let resistance_n = (v(vdd) - v(bbn)) / 0.3m

    * read across plots, because a string of the value keeps only six digits
    set run_plot = $curplot
    setplot const
    if $cal_level = 0
      let rp[code] = {$run_plot}.resistance_p
      let rn[code] = {$run_plot}.resistance_n
    else
      let rp_search[code] = {$run_plot}.resistance_p
    end
    destroy $run_plot
    let code = code + 1
  end
end

.include include/trim_measure.sp
.include include/half_share.sp
.endc
.end
