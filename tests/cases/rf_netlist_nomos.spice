* RF netlist case: no MOS
.subckt passive a b vss
X1 a b cap_cmim l=7.35u w=7.35u
X2 b vss rsil w=0.5u l=2u
C1 a vss 5f
.ends
