* JONRA supply power and idle output once the bias has settled after a supply ramp
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice
xdut rfin rfout vdd vss vssrf iref range jonra_top

* supply and RANGE ramp together over 20 ns; no input tone
vdd vdd_src 0 pwl(0 0 1n 0 21n {vdd})
* rng = 1 selects high gain
.param rng=1
vrange range_src 0 pwl(0 0 1n 0 21n {rng*vdd})
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1

* high gain, 1 us from the ramp
* M1's bias starts through the 10 kohm gate resistor and the input DC block: the supply current
* comes within 0.5 % of its final value about 510 ns after the ramp starts at tt and 650 ns at ss_cold
tran 20p 1u uic
let psupply = -v(vdd_src)*i(vdd)
let isupply = -i(vdd)
meas tran power_hg_w avg psupply from=980n to=1u
meas tran idle_hg_v rms v(rfout) from=980n to=1u
meas tran idd_hg_last avg isupply from=980n to=1u
meas tran idd_hg_before avg isupply from=960n to=980n
let power_hg_mw = 1000*power_hg_w
let idle_hg_uv = 1e6*idle_hg_v
let idd_drift_pct = 100*(idd_hg_last - idd_hg_before)/idd_hg_last
print power_hg_mw idle_hg_uv idd_drift_pct

* low gain: RANGE held low through the ramp
alterparam rng=0
reset
tran 20p 1u uic
let isupply = -i(vdd)
meas tran idle_lg_v rms v(rfout) from=980n to=1u
meas tran idd_lg_last avg isupply from=980n to=1u
meas tran idd_lg_before avg isupply from=960n to=980n
let idle_lg_uv = 1e6*idle_lg_v
let idd_drift_lg_pct = 100*(idd_lg_last - idd_lg_before)/idd_lg_last
print idle_lg_uv idd_drift_lg_pct
.endc
.end
