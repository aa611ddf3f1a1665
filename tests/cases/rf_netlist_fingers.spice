* RF netlist case: 1 to 7 fingers
.subckt fingers vdd vss in out
* one finger
X1 n1 g1 vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.7p ps=3.5u w=2u l=0.13u pre_layout=0
* two fingers
X2 n2 g2 vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=3u l=0.13u pre_layout=0
C1 n1 vss 12.5f
X3 n2 g2 vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=3u l=0.13u pre_layout=0
* three fingers, PMOS
X4 n3 g3 vdd vdd sg13_lv_pmos ad=1.5p pd=6u as=2.5p ps=7u w=4u l=0.2u pre_layout=0
X5 n3 g3 vdd vdd sg13_lv_pmos ad=1.5p pd=6u as=2.5p ps=7u w=4u l=0.2u pre_layout=0
X6 n3 g3 vdd vdd sg13_lv_pmos ad=1.5p pd=6u as=2.5p ps=7u w=4u l=0.2u pre_layout=0
* four fingers, interleaved with the seven
X7 n4 g4 vss vss sg13_lv_nmos ad=2p pd=8u as=3p ps=9u w=5u l=0.13u pre_layout=0
X8 n7 g7 vss vss sg13_lv_nmos ad=1p pd=1u as=11p ps=21u w=1u l=0.13u pre_layout=0
X9 n4 g4 vss vss sg13_lv_nmos ad=2p pd=8u as=3p ps=9u w=5u l=0.13u pre_layout=0
X10 n7 g7 vss vss sg13_lv_nmos ad=2p pd=2u as=12p ps=22u w=1u l=0.13u pre_layout=0
X11 n4 g4 vss vss sg13_lv_nmos ad=2p pd=8u as=3p ps=9u w=5u l=0.13u pre_layout=0
X12 n7 g7 vss vss sg13_lv_nmos ad=3p pd=3u as=13p ps=23u w=1u l=0.13u pre_layout=0
R1 out n4 150
X13 n4 g4 vss vss sg13_lv_nmos ad=2p pd=8u as=3p ps=9u w=5u l=0.13u pre_layout=0
X14 n7 g7 vss vss sg13_lv_nmos ad=4p pd=4u as=14p ps=24u w=1u l=0.13u pre_layout=0
X15 n7 g7 vss vss sg13_lv_nmos ad=5p pd=5u as=15p ps=25u w=1u l=0.13u pre_layout=0
X16 n7 g7 vss vss sg13_lv_nmos ad=6p pd=6u as=16p ps=26u w=1u l=0.13u pre_layout=0
X17 n7 g7 vss vss sg13_lv_nmos ad=7p pd=7u as=17p ps=27u w=1u l=0.13u pre_layout=0
* five fingers
X18 n5 g5 vss vss sg13_lv_nmos ad=0.25p pd=1.25u as=0.75p ps=1.75u w=0.5u l=0.13u pre_layout=0
X19 n5 g5 vss vss sg13_lv_nmos ad=0.25p pd=1.25u as=0.75p ps=1.75u w=0.5u l=0.13u pre_layout=0
X20 n5 g5 vss vss sg13_lv_nmos ad=0.25p pd=1.25u as=0.75p ps=1.75u w=0.5u l=0.13u pre_layout=0
X21 n5 g5 vss vss sg13_lv_nmos ad=0.25p pd=1.25u as=0.75p ps=1.75u w=0.5u l=0.13u pre_layout=0
X22 n5 g5 vss vss sg13_lv_nmos ad=0.25p pd=1.25u as=0.75p ps=1.75u w=0.5u l=0.13u pre_layout=0
* the nets of the three and the two, but another l and another w: instances of their own
X23 n3 g3 vdd vdd sg13_lv_pmos ad=1.5p pd=6u as=2.5p ps=7u w=4u l=0.5u pre_layout=0
X24 n2 g2 vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=6u l=0.13u pre_layout=0
* passives as Magic writes them, one across two lines
X25 in n1 cap_cmim l=7.35u w=7.35u
X26 out n5 rsil w=0.5u
+ l=2u
C2 n7 vss 3.25f
.ends
