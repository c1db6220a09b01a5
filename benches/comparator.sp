Huenull comparator: preamp and latch through the calibration's bit sequence

.include include/comparator_rig.sp

.options method=gear reltol=1e-4

.control
set num_threads=1
* The logic input's XSPICE bridge makes ngspice cut trtol to 1 for the whole circuit, and xtrtol
* puts back the default of 7 that the other benches run with.
set xtrtol=7
save v(vdd) v(bbp) v(bbn) v(outp) v(outn) v(cmp) v(strobe) i(vmp)
tran 0.1n 1850n 0 2n

let supply_v = v(vdd)[0]

* idle supply
let idle_i = i(vmp)
let w_from = 40n
let w_to = 95n
.include include/idle_current.sp

* decisions
* CMP is read once it holds, just before the next strobe.
let cmp_v = v(cmp)
let read_pos = 1440n
let read_neg = 1840n
.include include/decisions.sp

* latch delay
* The -3 mV bit normally changes CMP, which the initial condition below sets up.
let strobe_v = v(strobe)
let strobe_count = 3
let edge_after = 600n
.include include/latch_delay.sp

* preamp gain
* from the +0.3 mV and -0.3 mV bits, 1 ns before their strobes
let vin = v(bbp) - v(bbn)
let vout = v(outp) - v(outn)
let read_pos = 1049n
let read_neg = 1449n
.include include/preamp_gain.sp

* offset search
* Six single-shot decisions of the second bit, each after its own AZ, bisect +-0.8 mV to 25 uV.
* The range is over twice the row's 0.3 mV, and an offset outside it gives no figure.
set lower = -0.8e-3
set upper = 0.8e-3
set search_steps = 6
set trial_tran = ( 0.1n 1100n 0 2n )
set read_trial = 1090n
set supply = $&supply_v
.include include/offset_search.sp
.endc
.end
