* JONRA stage checks: M1's gate admittance at the core's rfin pin, stage 2's input resistance
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice

* core with stage 2's feedback joined to its input beside the core, as jonra_top joins them
xdut vdd vss vssrf iref range core_rfin ls lm_d lm_s ld in2 in2 rfout jonra_core

* off-core inductors, as jonra_top places them; Lg's outer end is left open
xind lg_open core_rfin ls vssrf lm_d lm_s ld vdd jonra_inductors
rlgopen lg_open 0 1g

.param rng=1
vdd vdd_src 0 {vdd}
vrange range_src 0 {rng*vdd}
* terminate the fixture's unused input pad
rsource rfin 0 50
* leave the core's rfin open; 1 Gohm only sets its DC level
ropen core_rfin 0 1g
rload rfout 0 50
igate 0 core_rfin dc 0 ac 0
iin2 0 in2 dc 0 ac 0

* AC ground for ld in stage 2's runs, so that Cc1 loads in2 with its capacitance alone
cld ld ldac 1n
rld ldac 0 1t

.control
set num_threads=1

* supply current at the operating point
op
let idd_ma = -1000*i(vdd)
print idd_ma

* least conductance into rfin, 0.1 to 20 GHz
* Cin is in series with M1's gate, and a series capacitor keeps the sign of the real part, so
* the sign is the gate's own; Cin's series resistance (55 mohm a cap_cmim unit) can hide only a
* negative gate conductance smaller than that resistance times |Ygate|^2
alter igate acmag=1
ac lin 399 0.1g 20g
let yrfin = 1/v(core_rfin)
let rfin_g_ms = 1000*real(yrfin)
meas ac ygate_re_min_ms min rfin_g_ms

* stage 2's input resistance at 4 GHz, high gain
alter igate acmag=0
alter rld 1m
alter iin2 acmag=1
ac lin 1 4g 4g
let rin2_hg_ohm = 1/real(1/v(in2))
print rin2_hg_ohm

* low gain
alterparam rng=0
reset
alter rld 1m
alter iin2 acmag=1
ac lin 1 4g 4g
let rin2_lg_ohm = 1/real(1/v(in2))
print rin2_lg_ohm
.endc
.end
