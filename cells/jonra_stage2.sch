v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {JONRA stage 2} -300 -410 0 0 0.5 0.5 {}
C {iopin.sym} -300 -350 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -300 -290 0 0 {name=p3 sim_pinnumber=3 lab=in2}
C {ipin.sym} -300 -260 0 0 {name=p7 sim_pinnumber=4 lab=fb}
C {opin.sym} -300 -170 0 0 {name=p4 sim_pinnumber=5 lab=out2}
C {ipin.sym} -300 -230 0 0 {name=p5 sim_pinnumber=6 lab=vb2}
C {ipin.sym} -300 -200 0 0 {name=p6 sim_pinnumber=7 lab=range}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3
l=0.13u
w=44u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -30 20 -50 {lab=out2}
C {lab_pin.sym} 20 -50 0 1 {name=l7 sig_type=std_logic lab=out2}
N -20 0 -40 0 {lab=in2}
C {lab_pin.sym} -40 0 0 0 {name=l8 sig_type=std_logic lab=in2}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=vss}
N 20 0 20 30 {lab=vss}
T {common source, 44 um at 2.2 mA: more overdrive
than at 66.5 um, so low gain's open-loop swing on
it compresses later; wider costs that, narrower
costs s11 at ff_cold; one Vgs through Rf} -60 70 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M4
l=0.2u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -280 20 -300 {lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
N -20 -250 -40 -250 {lab=vb2}
C {lab_pin.sym} -40 -250 0 0 {name=l11 sig_type=std_logic lab=vb2}
N 20 -220 20 -200 {lab=out2}
C {lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=out2}
N 20 -250 20 -280 {lab=vdd}
T {current source 2.2 mA, 43 times MR4; 0.2 um
long for 80 mV over saturation at ss_hot, 1.08 V;
vb2 decoupled to vdd in the bias} -60 -180 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rppd.sym} 350 -250 0 0 {name=Rf
w=0.5u
l=9.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 350 -280 350 -300 {lab=out2}
C {lab_pin.sym} 350 -300 0 1 {name=l13 sig_type=std_logic lab=out2}
N 350 -220 350 -200 {lab=fb}
C {lab_pin.sym} 350 -200 0 1 {name=l14 sig_type=std_logic lab=fb}
T {feedback 4.9 kohm, rppd: high-gain gain, and
stage 2 input (330 ohm) that loads Ld} 290 -180 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rsil.sym} 350 0 0 0 {name=Rsh
w=6u
l=0.63u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 350 -30 350 -50 {lab=out2}
C {lab_pin.sym} 350 -50 0 1 {name=l15 sig_type=std_logic lab=out2}
N 350 30 350 50 {lab=sh1}
C {lab_pin.sym} 350 50 0 1 {name=l16 sig_type=std_logic lab=sh1}
T {low-gain output shunt, 2.5 ohm with contacts (6 um wide):
out2 - Rsh - Csh (two 7.35 um units, 0.16 pF) - Msw - vss;
the capacitor sets its share of the step, so the
rsil's and the switch's temperature drift stays small} 290 70 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 350 200 0 0 {name=Csh1
model=cap_cmim
w=7.35u
l=7.35u
m=1
spiceprefix=X}
N 350 170 350 150 {lab=sh1}
C {lab_pin.sym} 350 150 0 1 {name=l17 sig_type=std_logic lab=sh1}
N 350 230 350 250 {lab=sh2}
C {lab_pin.sym} 350 250 0 1 {name=l18 sig_type=std_logic lab=sh2}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Csh2
model=cap_cmim
w=7.35u
l=7.35u
m=1
spiceprefix=X}
N 0 970 0 950 {lab=sh1}
C {lab_pin.sym} 0 950 0 1 {name=l17_csh2 sig_type=std_logic lab=sh1}
N 0 1030 0 1050 {lab=sh2}
C {lab_pin.sym} 0 1050 0 1 {name=l18_csh2 sig_type=std_logic lab=sh2}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 400 0 0 {name=Msw
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 370 370 370 350 {lab=sh2}
C {lab_pin.sym} 370 350 0 1 {name=l19 sig_type=std_logic lab=sh2}
N 330 400 310 400 {lab=rangeb}
C {lab_pin.sym} 310 400 0 0 {name=l20 sig_type=std_logic lab=rangeb}
N 370 430 370 450 {lab=vss}
C {lab_pin.sym} 370 450 0 1 {name=l21 sig_type=std_logic lab=vss}
N 370 400 370 430 {lab=vss}
T {20 um switch, source at vss: full gate
drive; its on-resistance is small beside
Csh's 240 ohm, and its off capacitance small} 290 470 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=Mpu
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 720 -280 720 -300 {lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 680 -250 660 -250 {lab=vss}
C {lab_pin.sym} 660 -250 0 0 {name=l23 sig_type=std_logic lab=vss}
N 720 -220 720 -200 {lab=range}
C {lab_pin.sym} 720 -200 0 1 {name=l24 sig_type=std_logic lab=range}
N 720 -250 720 -280 {lab=vdd}
T {weak pull-up, 10 um long: open RANGE =
high gain; a driven pin overrides it} 640 -180 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mi1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 720 -30 720 -50 {lab=vdd}
C {lab_pin.sym} 720 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 680 0 660 0 {lab=range}
C {lab_pin.sym} 660 0 0 0 {name=l26 sig_type=std_logic lab=range}
N 720 30 720 50 {lab=rangeb}
C {lab_pin.sym} 720 50 0 1 {name=l27 sig_type=std_logic lab=rangeb}
N 720 0 720 -30 {lab=vdd}
T {inverter: rangeb high in low gain turns
the shunt switch on; small, as RANGE is static} 640 70 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mi2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 170 720 150 {lab=rangeb}
C {lab_pin.sym} 720 150 0 1 {name=l28 sig_type=std_logic lab=rangeb}
N 680 200 660 200 {lab=range}
C {lab_pin.sym} 660 200 0 0 {name=l29 sig_type=std_logic lab=range}
N 720 230 720 250 {lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=l30 sig_type=std_logic lab=vss}
N 720 200 720 230 {lab=vss}
C {sg13g2_pr/rsil.sym} 1050 0 0 0 {name=Rsh2
w=1u
l=1u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 1050 -30 1050 -50 {lab=in2}
C {lab_pin.sym} 1050 -50 0 1 {name=l31 sig_type=std_logic lab=in2}
N 1050 30 1050 50 {lab=sh3}
C {lab_pin.sym} 1050 50 0 1 {name=l32 sig_type=std_logic lab=sh3}
T {low-gain input shunt, rsil 1 x 1 um, about 9 ohm:
with Csh3 it cuts in2 ahead of M3 for most of the
step; in series with the capacitor's 29 ohm it
keeps the cut's drift over temperature small;
a stronger cut pulls Ld's tank into the band and
costs s11 in low gain} 990 70 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1050 200 0 0 {name=Csh3
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
T {Csh3: one 30 um unit, 1.35 pF (29 ohm at 4 GHz):
the capacitor, more than the rsil, sets the shunt,
so the step drifts less over temperature} 1190 270 0 0 0.3 0.3 {layer=8}
N 1050 170 1050 150 {lab=sh3}
C {lab_pin.sym} 1050 150 0 1 {name=l33 sig_type=std_logic lab=sh3}
N 1050 230 1050 250 {lab=sh4}
C {lab_pin.sym} 1050 250 0 1 {name=l34 sig_type=std_logic lab=sh4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 400 0 0 {name=Msw2
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1070 370 1070 350 {lab=sh4}
C {lab_pin.sym} 1070 350 0 1 {name=l35 sig_type=std_logic lab=sh4}
N 1030 400 1010 400 {lab=rangeb}
C {lab_pin.sym} 1010 400 0 0 {name=l36 sig_type=std_logic lab=rangeb}
N 1070 430 1070 450 {lab=vss}
C {lab_pin.sym} 1070 450 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1070 400 1070 430 {lab=vss}
T {input shunt switch, source at vss: 80 um, so
its on-resistance is a small part of the shunt; its off
capacitance on in2 in high gain stands in for
the width taken off M3, which holds s11} 990 470 0 0 0.3 0.3 {layer=8}
