* RF netlist case: swapped fingers
.subckt swapped d s g1 g2 vss
* the middle finger swapped
X1 d g1 s vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=10u l=0.13u pre_layout=0
X2 s g1 d vss sg13_lv_nmos ad=10p pd=30u as=20p ps=40u w=10u l=0.13u pre_layout=0
X3 d g1 s vss sg13_lv_nmos ad=100p pd=300u as=200p ps=400u w=10u l=0.13u pre_layout=0
* the first finger swapped against the two after it
X4 s g2 d vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=10u l=0.13u pre_layout=0
X5 d g2 s vss sg13_lv_nmos ad=10p pd=30u as=20p ps=40u w=10u l=0.13u pre_layout=0
X6 d g2 s vss sg13_lv_nmos ad=100p pd=300u as=200p ps=400u w=10u l=0.13u pre_layout=0
C1 d vss 5f
.ends
