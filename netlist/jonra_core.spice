* JONRA core
* The drawn unit: the four leaf blocks and the supply decoupling. Inductors are off-core.
* Stage 2's feedback (fb) and input (in2) are separate pins, joined one level up, so that a bench
* can break the loop on the drawn core. VSSRF, Ls's own ground, also takes the cascode gate's
* decoupling, so that stage 1 is referred to its own ground and not to the output's return.
.subckt jonra_core vdd vss vssrf iref range rfin ls lm_d lm_s ld in2 fb rfout
xbias vdd vss iref vg1 vcas vb2 vb3 vg3 jonra_bias
xs1 vdd vss rfin vg1 vcas ls lm_d lm_s ld in2 vssrf rangeq jonra_stage1
xs2 vdd vss in2 fb out2 vb2 range rangeq jonra_stage2
xbuf vdd vss out2 rfout vb3 vg3 jonra_buffer

* decap, 45.5 pF in 34 30 um units, all through the 4 ohm damping resistor: Ld returns through it.
* The supply lead's resonance with it near 0.75 GHz is damped; with ten of the units straight on vss
* (13.5 pF undamped) K fell to 0.5 to 0.6 near 0.8 GHz at ff_cold on grouped netlistings. Above the
* band the bank is about the 4 ohm alone (34 units are 0.6 ohm at 6 GHz), which also damps the
* vdd-vss path that the output's return current takes.
xcdmp1 vdd dmp cap_cmim w=30u l=30u
xcdmp2 vdd dmp cap_cmim w=30u l=30u
xcdmp3 vdd dmp cap_cmim w=30u l=30u
xcdmp4 vdd dmp cap_cmim w=30u l=30u
xcdmp5 vdd dmp cap_cmim w=30u l=30u
xcdmp6 vdd dmp cap_cmim w=30u l=30u
xcdmp7 vdd dmp cap_cmim w=30u l=30u
xcdmp8 vdd dmp cap_cmim w=30u l=30u
xcdmp9 vdd dmp cap_cmim w=30u l=30u
xcdmp10 vdd dmp cap_cmim w=30u l=30u
xcdmp11 vdd dmp cap_cmim w=30u l=30u
xcdmp12 vdd dmp cap_cmim w=30u l=30u
xcdmp13 vdd dmp cap_cmim w=30u l=30u
xcdmp14 vdd dmp cap_cmim w=30u l=30u
xcdmp15 vdd dmp cap_cmim w=30u l=30u
xcdmp16 vdd dmp cap_cmim w=30u l=30u
xcdmp17 vdd dmp cap_cmim w=30u l=30u
xcdmp18 vdd dmp cap_cmim w=30u l=30u
xcdmp19 vdd dmp cap_cmim w=30u l=30u
xcdmp20 vdd dmp cap_cmim w=30u l=30u
xcdmp21 vdd dmp cap_cmim w=30u l=30u
xcdmp22 vdd dmp cap_cmim w=30u l=30u
xcdmp23 vdd dmp cap_cmim w=30u l=30u
xcdmp24 vdd dmp cap_cmim w=30u l=30u
xcdmp25 vdd dmp cap_cmim w=30u l=30u
xcdmp26 vdd dmp cap_cmim w=30u l=30u
xcdmp27 vdd dmp cap_cmim w=30u l=30u
xcdmp28 vdd dmp cap_cmim w=30u l=30u
xcdmp29 vdd dmp cap_cmim w=30u l=30u
xcdmp30 vdd dmp cap_cmim w=30u l=30u
xcdmp31 vdd dmp cap_cmim w=30u l=30u
xcdmp32 vdd dmp cap_cmim w=30u l=30u
xcdmp33 vdd dmp cap_cmim w=30u l=30u
xcdmp34 vdd dmp cap_cmim w=30u l=30u
* damping, about 4 ohm: half a square of rsil with its contacts
xrdmp dmp vss vss rsil w=10u l=5u b=0
.ends jonra_core
