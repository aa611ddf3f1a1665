Series 0.5 pF, S-parameters
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
C1 p1 p2 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 399 0.1g 20g 0
wrdata sp_lg.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
