* JONRA output settling after RANGE edges, 4 GHz tone
.include ../netlist/jonra_ind.spice
.include ../netlist/jonra_core.spice
.include ../netlist/jonra_top.spice
.include fixture.spice
xdut rfin rfout vdd vss vssrf iref range jonra_top

* -40 dBm available: EMF amplitude 2 sqrt(2 x 50 x 1e-7)
.param pavail=1e-7
vdd vdd_src 0 {vdd}
vemf emf 0 dc 0 sin(0 {2*sqrt(2*50*pavail)} 4g)
rsource emf rfin 50
rload rfout 0 50

* step RANGE high to low at 5 ns and back at 45 ns, 100 ps edges
* The envelope enters the 0.5 dB band within 1 ns at every corner, but a tail of up to 0.3 dB
* then fades with a time constant near 10 ns, so each direction gets 40 ns.
.param tdown=5n tup=45n
vrange range_src 0 pwl(0 {vdd} {tdown} {vdd} {tdown+100p} 0 {tup} 0 {tup+100p} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* from the operating point; 10 ps steps keep 25 points a period
tran 10p 85n 0 10p
wrdata settle.dat v(rfout) v(range_src)
.endc
.end
