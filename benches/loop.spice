* JONRA stage-2 feedback loop, Tian's probe between the core's fb and in2 pins
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice

* core with its loop opened at its pins: loopx on fb, loopy on in2
xdut vdd vss vssrf iref range core_rfin ls lm_d lm_s ld loopy loopx rfout jonra_core

* off-core inductors, as jonra_top places them
xind rfin core_rfin ls vssrf lm_d lm_s ld vdd jonra_inductors

.param rng=1
vdd vdd_src 0 {vdd}
vrange range_src 0 {rng*vdd}
rsource rfin 0 50
rload rfout 0 50

* probe: loopx on the feedback resistor's far end, loopy on stage 2's input
vloop loopx loopy dc 0 ac 1
iloop 0 loopx dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain: supply current at the operating point, then the voltage and current runs
op
let idd_ma = -1000*i(vdd)
print idd_ma
ac dec 40 1k 20g
wrdata loop_hg_v.dat v(loopx) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1k 20g
wrdata loop_hg_i.dat v(loopx) i(vloop)

* low gain
alterparam rng=0
reset
op
let idd_lg_ma = -1000*i(vdd)
print idd_lg_ma
alter vloop acmag=1
alter iloop acmag=0
ac dec 40 1k 20g
wrdata loop_lg_v.dat v(loopx) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1k 20g
wrdata loop_lg_i.dat v(loopx) i(vloop)
.endc
.end
