* JONRA supply power and idle output from the operating point, RF MOS card
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice
xdut rfin rfout vdd vss vssrf iref range jonra_top

* supply at vdd; a 10 mV, 1 ns step at 1 ns stirs every mode, since a run resting at the operating
* point hides an oscillation until rounding grows it
vdd vdd_src 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd+0.01} 2n {vdd+0.01} 2.1n {vdd})
* rng = 1 selects high gain; no input tone
.param rng=1
vrange range_src 0 {rng*vdd}
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1

* high gain, 300 ns from the operating point: the non-quasi-static channel makes a supply ramp's
* microsecond of bias settling too slow to run. Steps of 20 ps at most; the 5 ps print step makes
* the first step short: with a 20 ps one, low gain at ss_hot, ss_cold and ff_cold stops at 0.2 ps
* with 'timestep too small'
tran 5p 300n 0 20p
let psupply = -v(vdd_src)*i(vdd)
let isupply = -i(vdd)
meas tran power_hg_w avg psupply from=280n to=300n
meas tran idle_hg_v rms v(rfout) from=280n to=300n
meas tran idd_hg_last avg isupply from=280n to=300n
meas tran idd_hg_before avg isupply from=260n to=280n
let power_hg_mw = 1000*power_hg_w
let idle_hg_uv = 1e6*idle_hg_v
let idd_drift_pct = 100*(idd_hg_last - idd_hg_before)/idd_hg_last
print power_hg_mw idle_hg_uv idd_drift_pct

* low gain: RANGE held low from the operating point
alterparam rng=0
reset
tran 5p 300n 0 20p
let isupply = -i(vdd)
meas tran idle_lg_v rms v(rfout) from=280n to=300n
meas tran idd_lg_last avg isupply from=280n to=300n
meas tran idd_lg_before avg isupply from=260n to=280n
let idle_lg_uv = 1e6*idle_lg_v
let idd_drift_lg_pct = 100*(idd_lg_last - idd_lg_before)/idd_lg_last
print idle_lg_uv idd_drift_lg_pct
.endc
.end
