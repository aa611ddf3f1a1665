* RF netlist case: an instance with m
.subckt multiplied d g s vss
X1 d g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=10u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=10u l=0.13u pre_layout=0 m=2
C1 d vss 5f
.ends
