Series RLC, S-parameters of two resonances
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50

* 2 nH with 0.225158 pF resonates at 7.5 GHz, where S12 = 100 / (100 + R1) = 0.8
R1 p1 a 25
L1 a b 2n
C1 b p2 0.225158p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 399 0.1g 20g 0
wrdata sp_hg.dat S_1_1 S_2_1 S_1_2 S_2_2

* 25 times the capacitance resonates at 1.5 GHz, where S12 = 100 / (100 + 100) = 0.5
alter R1 = 100
alter C1 = 5.62895p
sp lin 399 0.1g 20g 0
wrdata sp_lg.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
