* JONRA node swings under a stepped 4 GHz tone, both ranges
* Inner nets carry the extracted core's names (xbuf/g5 is xbuf_g5), so this deck runs on the layout only
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice
xdut rfin rfout vdd vss vssrf iref range jonra_top

* the p1db bench's tone, 36 steps of 2 ns: -55 to -20 dBm in high gain, -45 to -10 dBm in low gain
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
op
let idd_ma = -1000*i(vdd)
print idd_ma
save v(rfin) v(xdut.rfin) v(xdut.xcore.vg1) v(xdut.ls) v(xdut.lm_d) v(xdut.lm_s) v(xdut.ld) v(xdut.in2) v(xdut.xcore.out2)
+ v(xdut.xcore.xs2_sh2) v(xdut.xcore.xbuf_g5) v(xdut.xcore.xbuf_s5) v(rfout)

* high gain
tran 5p 72n 0 5p
wrdata nodes_hg.dat v(rfin) v(xdut.rfin) v(xdut.xcore.vg1) v(xdut.ls) v(xdut.lm_d) v(xdut.lm_s) v(xdut.ld) v(xdut.in2) v(xdut.xcore.out2)
+ v(xdut.xcore.xs2_sh2) v(xdut.xcore.xbuf_g5) v(xdut.xcore.xbuf_s5) v(rfout)

* low gain; reset undoes an alter, so it comes first
alterparam pstart=-45
reset
alter vrange dc=0
tran 5p 72n 0 5p
wrdata nodes_lg.dat v(rfin) v(xdut.rfin) v(xdut.xcore.vg1) v(xdut.ls) v(xdut.lm_d) v(xdut.lm_s) v(xdut.ld) v(xdut.in2) v(xdut.xcore.out2)
+ v(xdut.xcore.xs2_sh2) v(xdut.xcore.xbuf_g5) v(xdut.xcore.xbuf_s5) v(rfout)
.endc
.end
