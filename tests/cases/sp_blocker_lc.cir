Series 10 nH and 0.5 pF, S-parameters
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50

* resonant at 2.25 GHz, between the 1.7 and 2.4 GHz blocker bands and below the band
L1 p1 mid 10n
C1 mid p2 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 399 0.1g 20g 0
wrdata sp_hg.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
