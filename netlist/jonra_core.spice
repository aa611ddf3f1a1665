* JONRA core
* The drawn unit: the four leaf blocks and the supply decoupling. Inductors are off-core.
* Stage 2's feedback (fb) and input (in2) are separate pins, joined one level up, so that a bench
* can break the loop on the drawn core.
.subckt jonra_core vdd vss iref range rfin ls lm_d lm_s ld in2 fb rfout
xbias vdd vss iref vg1 vcas vb2 vb3 vg3 jonra_bias
xs1 vdd vss rfin vg1 vcas ls lm_d lm_s ld in2 jonra_stage1
xs2 vdd vss in2 fb out2 vb2 range jonra_stage2
xbuf vdd vss out2 rfout vb3 vg3 jonra_buffer

* decap, 20 pF
xcdec vdd vss cap_cmim w=115u l=115u
* damped decap: 40 pF through 4 ohm holds down the supply-lead resonance near 0.7 GHz
xcdmp vdd dmp cap_cmim w=163u l=163u
xrdmp dmp vss vss rsil w=10u l=5u b=0
.ends jonra_core
