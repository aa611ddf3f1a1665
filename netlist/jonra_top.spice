* JONRA macro
* Core plus the off-core lumped inductors. Ls returns to its own ground pin, VSSRF.
.subckt jonra_top rfin_pin rfout vdd vss vssrf iref range
* stage 2's feedback joined to its input
xcore vdd vss vssrf iref range rfin ls lm_d lm_s ld in2 in2 rfout jonra_core
xind rfin_pin rfin ls vssrf lm_d lm_s ld vdd jonra_inductors
.ends jonra_top

* The four off-core inductors, also placed by the benches that open the core's loop
.subckt jonra_inductors rfin_pin rfin ls vssrf lm_d lm_s ld vdd
* gate inductor: with Ls, M1's gate capacitance and Cex, the input resonance; 2.05 nH centres it
* with Cex, between the lower edge at ff_cold and 4.8 GHz
xlg rfin_pin rfin jonra_ind l=2.05n
* source degeneration: Re Zin toward 50 ohm, the VSSRF lead adds about 0.2 nH
xls ls vssrf jonra_ind l=0.775n
* interstage series peaking, resonant above the band with the drawn drain strips; 1.4 nH lifts
* 4.8 GHz against the 1.0 nH first cut
xlm lm_d lm_s jonra_ind l=1.4n
* stage-1 load, tuned against Cc1, stage 2's input and the drawn ld wiring; its own loss de-Qs it
xld ld vdd jonra_ind l=6.3n
.ends jonra_inductors
