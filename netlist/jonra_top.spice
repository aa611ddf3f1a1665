* JONRA macro
* Core plus the off-core lumped inductors. Ls returns to its own ground pin, VSSRF.
.subckt jonra_top rfin_pin rfout vdd vss vssrf iref range
* stage 2's feedback joined to its input
xcore vdd vss iref range rfin ls lm_d lm_s ld in2 in2 rfout jonra_core

* gate inductor: with Ls and M1's gate capacitance, resonance near 3.9 GHz
xlg rfin_pin rfin jonra_ind l=2.29n
* source degeneration: Re Zin toward 50 ohm, the VSSRF lead adds about 0.2 nH
xls ls vssrf jonra_ind l=0.975n
* interstage series peaking, resonant above the band
xlm lm_d lm_s jonra_ind l=0.76n
* stage-1 load, tuned against Cc1 and stage 2's input
xld ld vdd jonra_ind l=5.56n
.ends jonra_top
