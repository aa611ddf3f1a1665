* JONRA noise figure, both ranges
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice
xdut rfin rfout vdd vss vssrf iref range jonra_top

vdd vdd_src 0 {vdd}
vrange range_src 0 {vdd}
vemf emf 0 dc 0 ac 1
rsource emf rfin 50
* the load's own noise is the receiver's, not the LNA's
rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let idd_ma = -1000*i(vdd)
print idd_ma

* band at 0.1 GHz steps, ends included
noise v(rfout) vemf lin 18 3.1g 4.8g
setplot noise1
wrdata noise_hg.dat inoise_spectrum

* low gain
alter vrange dc=0
noise v(rfout) vemf lin 18 3.1g 4.8g
setplot noise3
wrdata noise_lg.dat inoise_spectrum
.endc
.end
