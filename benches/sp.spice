* JONRA S-parameters, both ranges
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice
xdut rfin rfout vdd vss vssrf iref range jonra_top

vdd vdd_src 0 {vdd}
vrange range_src 0 {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain
op
let idd_ma = -1000*i(vdd)
print idd_ma
sp lin 399 0.1G 20G
wrdata sp_hg.dat S_1_1 S_2_1 S_1_2 S_2_2
* in band on 7.8 MHz steps (499.2 MHz / 64), so the centres and edges of the 802.15.4 UWB
* channels 1 to 3 (3494.4, 3993.6, 4492.8 MHz, 499.2 MHz wide) fall on the grid
sp lin 257 2995.2MEG 4992MEG
wrdata sp_hg_band.dat S_1_1 S_2_1 S_1_2 S_2_2

* low gain
alter vrange dc=0
op
let idd_lg_ma = -1000*i(vdd)
print idd_lg_ma
sp lin 399 0.1G 20G
wrdata sp_lg.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 257 2995.2MEG 4992MEG
wrdata sp_lg_band.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
