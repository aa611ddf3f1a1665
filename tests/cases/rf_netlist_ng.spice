* RF netlist case: an instance with ng
.subckt already d g s vss
X1 d g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=10u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=3p pd=9u as=3p ps=9u w=30u l=0.13u pre_layout=0 ng=3
C1 d vss 5f
.ends
