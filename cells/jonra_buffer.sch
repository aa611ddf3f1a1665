v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {JONRA output buffer} -300 -410 0 0 0.5 0.5 {}
C {iopin.sym} -300 -350 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -300 -290 0 0 {name=p3 sim_pinnumber=3 lab=in3}
C {opin.sym} -300 -260 0 0 {name=p4 sim_pinnumber=4 lab=rfout}
C {ipin.sym} -300 -230 0 0 {name=p5 sim_pinnumber=5 lab=vb3}
C {ipin.sym} -300 -200 0 0 {name=p6 sim_pinnumber=6 lab=vg3}
C {sg13g2_pr/cap_cmim.sym} 0 100 2 0 {name=Cc2
model=cap_cmim
w=27.6u
l=27.6u
m=1
spiceprefix=X}
N 0 130 0 150 {lab=g5}
C {lab_pin.sym} 0 150 0 1 {name=l7 sig_type=std_logic lab=g5}
N 0 70 0 50 {lab=in3}
C {lab_pin.sym} 0 50 0 1 {name=l8 sig_type=std_logic lab=in3}
T {coupling to the follower gate, 1.15 pF; bottom
plate on out2: on the drawn core out2 and g5 each
lose about 0.02 dB of S21 a femtofarad at ss_hot} -60 170 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rg5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 0 -230 0 -250 {lab=vg3}
C {lab_pin.sym} 0 -250 0 1 {name=l9 sig_type=std_logic lab=vg3}
N 0 -170 0 -150 {lab=g5}
C {lab_pin.sym} 0 -150 0 1 {name=l10 sig_type=std_logic lab=g5}
T {follower gate bias: 10 kohm rppd
from vg3 (1.06 V at tt)} -60 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -200 0 0 {name=M5
l=0.13u
w=90u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 370 -230 370 -250 {lab=vdd}
C {lab_pin.sym} 370 -250 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 330 -200 310 -200 {lab=g5m}
C {lab_pin.sym} 310 -200 0 0 {name=l12 sig_type=std_logic lab=g5m}
N 370 -170 370 -150 {lab=s5}
C {lab_pin.sym} 370 -150 0 1 {name=l13 sig_type=std_logic lab=s5}
N 370 -200 460 -200 {lab=vss}
C {lab_pin.sym} 460 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {source follower, 90 um at about 3.2 mA
into 50 ohm} 290 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 100 0 0 {name=M6
l=0.2u
w=105u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 370 70 370 50 {lab=s5}
C {lab_pin.sym} 370 50 0 1 {name=l15 sig_type=std_logic lab=s5}
N 330 100 310 100 {lab=vb3}
C {lab_pin.sym} 310 100 0 0 {name=l16 sig_type=std_logic lab=vb3}
N 370 130 370 150 {lab=vss}
C {lab_pin.sym} 370 150 0 1 {name=l17 sig_type=std_logic lab=vss}
N 370 100 370 130 {lab=vss}
T {tail current source, 44 times MR6 from vb3, about
3.2 mA: one finger less than at 51 times, its 0.4 mA
went to stage 2's M4; the follower's gm buys back part
of the drawn core's wiring loss at 4.8 GHz; 0.2 um long:
less drain capacitance on s5} 290 170 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=Cout1
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X}
N 700 -230 700 -250 {lab=s5}
C {lab_pin.sym} 700 -250 0 1 {name=l18 sig_type=std_logic lab=s5}
N 700 -170 700 -150 {lab=rfout}
C {lab_pin.sym} 700 -150 0 1 {name=l19 sig_type=std_logic lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Cout2
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X}
N 0 870 0 850 {lab=s5}
C {lab_pin.sym} 0 850 0 1 {name=l18_cout2 sig_type=std_logic lab=s5}
N 0 930 0 950 {lab=rfout}
C {lab_pin.sym} 0 950 0 1 {name=l19_cout2 sig_type=std_logic lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 150 900 0 0 {name=Cout3
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X}
N 150 870 150 850 {lab=s5}
C {lab_pin.sym} 150 850 0 1 {name=l18_cout3 sig_type=std_logic lab=s5}
N 150 930 150 950 {lab=rfout}
C {lab_pin.sym} 150 950 0 1 {name=l19_cout3 sig_type=std_logic lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=Cout4
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X}
N 300 870 300 850 {lab=s5}
C {lab_pin.sym} 300 850 0 1 {name=l18_cout4 sig_type=std_logic lab=s5}
N 300 930 300 950 {lab=rfout}
C {lab_pin.sym} 300 950 0 1 {name=l19_cout4 sig_type=std_logic lab=rfout}
T {output DC block, 4.5 pF in four 27.5 um
units: 11 ohm at 3.1 GHz against 50 ohm} 640 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=Rout
w=1u
l=1.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1000 -230 1000 -250 {lab=rfout}
C {lab_pin.sym} 1000 -250 0 1 {name=l20 sig_type=std_logic lab=rfout}
N 1000 -170 1000 -150 {lab=vss}
C {lab_pin.sym} 1000 -150 0 1 {name=l21 sig_type=std_logic lab=vss}
T {output shunt, 415 ohm rppd: the follower's
output resistance climbs toward 88 ohm at 4.8 GHz,
as its gate sees out2's capacitance; with the
wider tail this holds s22 under -10 dB at tt on
the drawn core for about half a dB of gain; it
ties rfout to vss at DC, so a load returned to
another ground sees vss's offset through it
(67 uV at tt in the op bench)} 940 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=Rst
w=2u
l=0.65u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1700 -230 1700 -250 {lab=g5}
C {lab_pin.sym} 1700 -250 0 1 {name=l30 sig_type=std_logic lab=g5}
N 1700 -170 1700 -150 {lab=g5m}
C {lab_pin.sym} 1700 -150 0 1 {name=l31 sig_type=std_logic lab=g5m}
T {gate stopper, rppd 2 x 0.65 um, 118 ohm: damps the
follower's gate above the band (K under 1 near 8 to 10 GHz
on the grouped netlistings once in2's shunt went); drawn
at 197 ohm it cost 0.3 dB of high gain at ss_hot, and
none left K_LG at 0.93; with M5's gate, a pole far above the band} 1640 -130 0 0 0.3 0.3 {layer=8}
