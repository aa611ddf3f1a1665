* JONRA core
* The drawn unit: the four leaf blocks and the supply decoupling. Inductors are off-core.
* Stage 2's feedback (fb) and input (in2) are separate pins, joined one level up, so that a bench
* can break the loop on the drawn core.
.subckt jonra_core vdd vss iref range rfin ls lm_d lm_s ld in2 fb rfout
xbias vdd vss iref vg1 vcas vb2 vb3 vg3 jonra_bias
xs1 vdd vss rfin vg1 vcas ls lm_d lm_s ld in2 jonra_stage1
xs2 vdd vss in2 fb out2 vb2 range jonra_stage2
xbuf vdd vss out2 rfout vb3 vg3 jonra_buffer

* decap, 13.5 pF in ten 30 um units: Ld returns through it; each unit fewer costs 0.07 dB at ss_hot
xcdec1 vdd vss cap_cmim w=30u l=30u
xcdec2 vdd vss cap_cmim w=30u l=30u
xcdec3 vdd vss cap_cmim w=30u l=30u
xcdec4 vdd vss cap_cmim w=30u l=30u
xcdec5 vdd vss cap_cmim w=30u l=30u
xcdec6 vdd vss cap_cmim w=30u l=30u
xcdec7 vdd vss cap_cmim w=30u l=30u
xcdec8 vdd vss cap_cmim w=30u l=30u
xcdec9 vdd vss cap_cmim w=30u l=30u
xcdec10 vdd vss cap_cmim w=30u l=30u
* damped decap, 32 pF in 24 units through 4 ohm: holds down the supply-lead resonance near 0.9 GHz;
* 20 units leave K below 1 at ff_cold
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
* damping, about 4 ohm: half a square of rsil with its contacts
xrdmp dmp vss vss rsil w=10u l=5u b=0
.ends jonra_core
