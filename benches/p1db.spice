* JONRA input 1 dB compression, both ranges
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice
xdut rfin rfout vdd vss vssrf iref range jonra_top

* 4 GHz tone stepped in 1 dB steps of 2 ns (8 periods each), 45 steps: from -55 dBm available in
* high gain, from -45 dBm in low gain, whose gain is 12 dB less
.param pstart=-55 pstep=1 tstep=2n
.func emfamp(p) {2*sqrt(2*50*1e-3*pwr(10, p/10))}
vdd vdd_src 0 {vdd}
vrange range_src 0 {vdd}
bemf emf 0 v = emfamp(pstart + pstep*floor(time/tstep)) * sin(2*pi*4e9*time)
rsource emf rfin 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain
tran 5p 90n 0 5p
wrdata p1db_hg.dat v(rfout)

* low gain; reset undoes an alter, so it comes first
alterparam pstart=-45
reset
alter vrange dc=0
tran 5p 90n 0 5p
wrdata p1db_lg.dat v(rfout)
.endc
.end
