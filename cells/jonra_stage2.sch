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
C {opin.sym} -300 -140 0 0 {name=p8 sim_pinnumber=8 lab=rangeq}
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
T {common source, 44 um at 2.6 mA: more overdrive
than at 66.5 um, so low gain's open-loop swing on
it compresses later; wider costs that, narrower
costs s11 at ff_cold; one Vgs through Rf} -60 70 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M4
l=0.2u
w=110u
ng=11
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
T {current source 2.6 mA, 52 times MR4: M3's overdrive,
as low gain compresses on M3's input swing (ss_cold);
0.2 um long: 44 mV over saturation at ss_hot, 1.08 V,
under make headroom's 50 mV (80 mV at 2.2 mA);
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
w=0.5u
l=5u
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
N 350 -30 350 -50 {lab=out2}
C {lab_pin.sym} 350 -50 0 1 {name=l15 sig_type=std_logic lab=out2}
N 350 30 350 50 {lab=sh1}
C {lab_pin.sym} 350 50 0 1 {name=l16 sig_type=std_logic lab=sh1}
T {low-gain output shunt, rsil 0.5 x 5 um, 85 ohm at tt
(60 to 124 ohm over the corners and temperature):
out2 - Rsh - Csh - Msw - vss, the part of the step after
M3; it raises stage 2's input resistance, which keeps Ld's Q
and slows low gain against ld's cut; short, so the rsil's rise
with temperature moves the step little (1.3 dB at 126 ohm)} 290 70 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 350 200 0 0 {name=Csh1
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
T {Csh: DC block, one 15 um unit, 0.34 pF (151 ohm at
3.1 GHz, 98 at 4.8 GHz): most of the branch's impedance,
flat over temperature; the cut deepens toward the band's
top, where high gain falls; a 5.4 pF block left the step
14.1 dB at 3.1 GHz (ff_cold), 0.72 pF 14.0 at 4 GHz (ff_cold_bcs)} 430 170 0 0 0.3 0.3 {layer=8}
N 350 170 350 150 {lab=sh1}
C {lab_pin.sym} 350 150 0 1 {name=l17 sig_type=std_logic lab=sh1}
N 350 230 350 250 {lab=sh2}
C {lab_pin.sym} 350 250 0 1 {name=l18 sig_type=std_logic lab=sh2}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 400 0 0 {name=Msw
l=0.13u
w=60u
ng=6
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
T {60 um switch, source at vss: full gate drive,
about 17 ohm on; wider costs high gain through
its off capacitance behind Rsh, narrower adds
its drift over the corners to the step} 290 470 0 0 0.3 0.3 {layer=8}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=Mi3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1070 -30 1070 -50 {lab=vdd}
C {lab_pin.sym} 1070 -50 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1030 0 1010 0 {lab=rangeb}
C {lab_pin.sym} 1010 0 0 0 {name=l32 sig_type=std_logic lab=rangeb}
N 1070 30 1070 50 {lab=rangeq}
C {lab_pin.sym} 1070 50 0 1 {name=l33 sig_type=std_logic lab=rangeq}
N 1070 0 1070 -30 {lab=vdd}
T {second inverter: rangeq, RANGE's level made here,
drives stage 1's PMOS switches (low in low gain),
so the pin itself never reaches a gate beside ld} 990 70 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=Mi4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1070 170 1070 150 {lab=rangeq}
C {lab_pin.sym} 1070 150 0 1 {name=l34 sig_type=std_logic lab=rangeq}
N 1030 200 1010 200 {lab=rangeb}
C {lab_pin.sym} 1010 200 0 0 {name=l35 sig_type=std_logic lab=rangeb}
N 1070 230 1070 250 {lab=vss}
C {lab_pin.sym} 1070 250 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1070 200 1070 230 {lab=vss}
