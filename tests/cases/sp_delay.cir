Lossless 50 ohm lines, S-parameters of two pure delays
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50

* matched, so S21 = exp(-j w TD): a group delay of TD at every frequency and no loss;
* 1 milliohm keeps S11 off an exact zero, whose dB has no value
R1 p1 a 1m
T1 a 0 p2 0 z0=50 td=100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 399 0.1g 20g 0
wrdata sp_hg.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 257 2995.2meg 4992meg 0
wrdata sp_hg_band.dat S_1_1 S_2_1 S_1_2 S_2_2

* low gain: 160 ps
alter T1 td=160p
sp lin 399 0.1g 20g 0
wrdata sp_lg.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 257 2995.2meg 4992meg 0
wrdata sp_lg_band.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
