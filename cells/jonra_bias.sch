v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=iref}
C {opin.sym} -300 -380 0 0 {name=p4 lab=vg1}
C {opin.sym} -300 -340 0 0 {name=p5 lab=vcas}
C {opin.sym} -300 -300 0 0 {name=p6 lab=vb2}
C {opin.sym} -300 -260 0 0 {name=p7 lab=vb3}
C {opin.sym} -300 -220 0 0 {name=p8 lab=vg3}
T {JONRA bias} -340 -640 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MN0C
l=1u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 -320 0 1 {name=l3 sig_type=std_logic lab=vss}
T {cascode diode, MN0's size: MN1 Vds = MN0 Vds} 140 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MN0
l=1u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -160 0 0 {name=l5 sig_type=std_logic lab=na}
T {IREF diode, 10 uA a finger} 140 -230 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 -240 0 1 {name=l6 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MP0
l=0.5u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -530 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -480 0 0 {name=l8 sig_type=std_logic lab=pm}
T {weak inversion: Vdsat 0.1 V at ss_cold} 840 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=MNC
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -320 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 820 -320 0 1 {name=l10 sig_type=std_logic lab=vss}
T {cascode of MN1, MN1's size} 840 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MN1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -110 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -160 0 0 {name=l12 sig_type=std_logic lab=na}
T {10 uA into the master} 840 -230 0 0 0.25 0.25 {}
C {lab_pin.sym} 720 -400 0 1 {name=l13 sig_type=std_logic lab=pm}
C {lab_pin.sym} 720 -240 0 1 {name=l14 sig_type=std_logic lab=pn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -480 0 0 {name=MR4
l=0.2u
w=2.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -530 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -480 0 0 {name=l16 sig_type=std_logic lab=vb2}
T {M4 replica, 1:52, same L: 2.6 mA in stage 2} 1540 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=MN2
l=1u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -110 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -160 0 0 {name=l18 sig_type=std_logic lab=na}
T {55 uA; vb2 near 0.44 V at tt, 0.25 V at ss} 1540 -230 0 0 0.25 0.25 {}
C {lab_pin.sym} 1420 -320 0 1 {name=l19 sig_type=std_logic lab=vb2}
C {sg13g2_pr/cap_cmim.sym} 1820 -320 0 0 {name=C4
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 1820 -350 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -290 0 0 {name=l21 sig_type=std_logic lab=vb2}
T {1.35 pF to vdd, ripple rides on vb2;
pole near 34 MHz with MR4's 3.4 kohm} 1840 -395 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -480 0 0 {name=MP1
l=0.5u
w=440u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -530 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -480 0 0 {name=l23 sig_type=std_logic lab=pm}
T {113 uA at tt: 11:1 of MP0, 440 against 40 um,
with its larger Vds; 4.2 mA in M1 at tt} 2240 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -160 0 0 {name=MR1
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -110 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -160 0 0 {name=l25 sig_type=std_logic lab=nr1}
T {M1 replica: one of M1's own 10 um fingers, 1:42;
1:37 in current, as Ls's DC drop takes 8 mV of M1's Vgs} 2240 -230 0 0 0.25 0.25 {}
C {lab_pin.sym} 2120 -400 0 1 {name=l26 sig_type=std_logic lab=nr1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MR2
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -300 0 0 {name=l_mr2_g sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2120 -300 0 1 {name=l_mr2_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -230 0 1 {name=l_mr2_s sig_type=std_logic lab=nr2}
T {M2 replica, one of M2's own 10 um fingers, gate vcas:
MR1's Vds follows M1's within 50 mV, so M1 holds 3.8 to 4.5 mA
over corners; saturated at ss_cold, in triode at tt and ff,
because MR1's Vgs (nr1) is there near M1's Vds} 2240 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2520 -320 0 0 {name=R1
w=0.5u
l=19.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2520 -350 0 0 {name=l27 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 2520 -290 0 0 {name=l28 sig_type=std_logic lab=vg1}
T {10 kohm: the least that keeps the bias
off the RF gate; sets the start-up time with Cin} 2670 -395 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2520 -160 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 2520 -190 0 0 {name=l29 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 2520 -130 0 0 {name=l30 sig_type=std_logic lab=vss}
T {0.6 pF: pole near 390 MHz
with MR1's 0.7 kohm} 2540 -235 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -480 0 0 {name=MP2
l=0.5u
w=200u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -530 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -480 0 0 {name=l32 sig_type=std_logic lab=pm}
T {50 uA: 5:1 of MP0, 200 against 40 um} 3240 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -160 0 0 {name=MR6
l=0.2u
w=2.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -110 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -160 0 0 {name=l34 sig_type=std_logic lab=vb3}
T {M6 replica, 1:44, same L: about 3.2 mA in the buffer} 3240 -230 0 0 0.25 0.25 {}
C {lab_pin.sym} 3120 -320 0 1 {name=l35 sig_type=std_logic lab=vb3}
C {sg13g2_pr/cap_cmim.sym} 3520 -160 0 0 {name=C6
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 3520 -190 0 0 {name=l36 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 3520 -130 0 0 {name=l37 sig_type=std_logic lab=vss}
T {1.35 pF: pole near 57 MHz
with MR6's 2.1 kohm} 3540 -235 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3820 -420 0 0 {name=RC
w=0.5u
l=11.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3820 -450 0 1 {name=l_rc_a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -390 0 1 {name=l_rc_b sig_type=std_logic lab=vcas}
T {vcas 0.15 V below vdd (6 kohm): M1 Vds with
M2 Vgs; no PMOS source to lose headroom at 1.08 V} 3940 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -160 0 0 {name=MN3
l=1u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 -190 0 1 {name=l_mn3_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3780 -160 0 0 {name=l_mn3_g sig_type=std_logic lab=na}
C {lab_pin.sym} 3820 -110 0 1 {name=l_mn3_s sig_type=std_logic lab=vss}
N 3820 -160 3820 -130 {lab=vss}
N 3820 -130 3820 -110 {lab=vss}
T {25 uA sink, half of MN0} 3940 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4520 -420 0 0 {name=RG
w=0.5u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4520 -450 0 1 {name=l_rg_a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -390 0 1 {name=l_rg_b sig_type=std_logic lab=vg3}
T {vg3 0.12 V below vdd (4.8 kohm):
sets the tail's Vds with M5's Vgs, 75 mV over saturation at the slow corners} 4640 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -160 0 0 {name=MN4
l=1u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4520 -190 0 1 {name=l_mn4_d sig_type=std_logic lab=vg3}
C {lab_pin.sym} 4480 -160 0 0 {name=l_mn4_g sig_type=std_logic lab=na}
C {lab_pin.sym} 4520 -110 0 1 {name=l_mn4_s sig_type=std_logic lab=vss}
N 4520 -160 4520 -130 {lab=vss}
N 4520 -130 4520 -110 {lab=vss}
T {25 uA sink, half of MN0} 4640 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5200 -160 0 0 {name=C5
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 5200 -190 0 0 {name=l52 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 5200 -130 0 0 {name=l53 sig_type=std_logic lab=vss}
T {0.6 pF: pole near 58 MHz
with vg3's 4.6 kohm} 5220 -235 0 0 0.25 0.25 {}
N 20 -350 20 -370 {lab=iref}
N 20 -320 120 -320 {lab=vss}
N 20 -130 20 -110 {lab=vss}
N 20 -160 20 -130 {lab=vss}
N 20 -290 20 -190 {lab=na}
N 720 -510 720 -530 {lab=vdd}
N 720 -480 720 -510 {lab=vdd}
N 720 -320 820 -320 {lab=vss}
N 720 -130 720 -110 {lab=vss}
N 720 -160 720 -130 {lab=vss}
N 720 -450 720 -350 {lab=pm}
N 720 -290 720 -190 {lab=pn}
N 1420 -510 1420 -530 {lab=vdd}
N 1420 -480 1420 -510 {lab=vdd}
N 1420 -130 1420 -110 {lab=vss}
N 1420 -160 1420 -130 {lab=vss}
N 1420 -450 1420 -190 {lab=vb2}
N 2120 -510 2120 -530 {lab=vdd}
N 2120 -480 2120 -510 {lab=vdd}
N 2120 -130 2120 -110 {lab=vss}
N 2120 -160 2120 -130 {lab=vss}
N 2120 -450 2120 -330 {lab=nr1}
N 2120 -270 2120 -190 {lab=nr2}
N 3120 -510 3120 -530 {lab=vdd}
N 3120 -480 3120 -510 {lab=vdd}
N 3120 -130 3120 -110 {lab=vss}
N 3120 -160 3120 -130 {lab=vss}
N 3120 -450 3120 -190 {lab=vb3}
