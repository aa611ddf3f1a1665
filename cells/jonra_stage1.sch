v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {JONRA stage 1} -300 -410 0 0 0.5 0.5 {}
C {iopin.sym} -300 -350 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -300 -290 0 0 {name=p3 sim_pinnumber=3 lab=rfin}
C {ipin.sym} -300 -260 0 0 {name=p4 sim_pinnumber=4 lab=vg1}
C {ipin.sym} -300 -230 0 0 {name=p5 sim_pinnumber=5 lab=vcas}
C {iopin.sym} -300 -200 0 0 {name=p6 sim_pinnumber=6 lab=ls}
C {iopin.sym} -300 -170 0 0 {name=p7 sim_pinnumber=7 lab=lm_d}
C {iopin.sym} -300 -140 0 0 {name=p8 sim_pinnumber=8 lab=lm_s}
C {iopin.sym} -300 -110 0 0 {name=p9 sim_pinnumber=9 lab=ld}
C {opin.sym} -300 -80 0 0 {name=p10 sim_pinnumber=10 lab=out1}
C {iopin.sym} -300 -50 0 0 {name=p11 sim_pinnumber=11 lab=vssrf}
C {ipin.sym} -300 -20 0 0 {name=p12 sim_pinnumber=12 lab=rangeq}
C {sg13g2_pr/cap_cmim.sym} 0 100 2 0 {name=Cin1
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X}
N 0 130 0 150 {lab=vg1}
C {lab_pin.sym} 0 150 0 1 {name=l11 sig_type=std_logic lab=vg1}
N 0 70 0 50 {lab=rfin}
C {lab_pin.sym} 0 50 0 1 {name=l12 sig_type=std_logic lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 0 900 2 0 {name=Cin2
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X}
N 0 930 0 950 {lab=vg1}
C {lab_pin.sym} 0 950 0 1 {name=l11_cin2 sig_type=std_logic lab=vg1}
N 0 870 0 850 {lab=rfin}
C {lab_pin.sym} 0 850 0 1 {name=l12_cin2 sig_type=std_logic lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 150 900 2 0 {name=Cin3
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X}
N 150 930 150 950 {lab=vg1}
C {lab_pin.sym} 150 950 0 1 {name=l11_cin3 sig_type=std_logic lab=vg1}
N 150 870 150 850 {lab=rfin}
C {lab_pin.sym} 150 850 0 1 {name=l12_cin3 sig_type=std_logic lab=rfin}
C {sg13g2_pr/cap_cmim.sym} 300 900 2 0 {name=Cin4
model=cap_cmim
w=27.5u
l=27.5u
m=1
spiceprefix=X}
N 300 930 300 950 {lab=vg1}
C {lab_pin.sym} 300 950 0 1 {name=l11_cin4 sig_type=std_logic lab=vg1}
N 300 870 300 850 {lab=rfin}
C {lab_pin.sym} 300 850 0 1 {name=l12_cin4 sig_type=std_logic lab=rfin}
T {DC block, 4.5 pF in four 27.5 um units
(30 um generator limit): large against the
gate, so M1 sets the match; top plates on vg1,
so each unit's bottom plate (10 fF to the substrate)
sits on rfin, ahead of the match} -60 170 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 100 0 0 {name=M1
l=0.13u
w=420u
ng=42
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 370 70 370 50 {lab=lm_d}
C {lab_pin.sym} 370 50 0 1 {name=l13 sig_type=std_logic lab=lm_d}
N 330 100 310 100 {lab=vg1}
C {lab_pin.sym} 310 100 0 0 {name=l14 sig_type=std_logic lab=vg1}
N 370 130 370 150 {lab=ls}
C {lab_pin.sym} 370 150 0 1 {name=l15 sig_type=std_logic lab=ls}
N 370 100 460 100 {lab=vss}
C {lab_pin.sym} 460 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {420 um: gate capacitance for an
input Q near 1; 4.2 mA at tt from the mirror} 290 170 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -200 0 0 {name=M2
l=0.13u
w=180u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 370 -230 370 -250 {lab=ld}
C {lab_pin.sym} 370 -250 0 1 {name=l17 sig_type=std_logic lab=ld}
N 330 -200 310 -200 {lab=vcas}
C {lab_pin.sym} 310 -200 0 0 {name=l18 sig_type=std_logic lab=vcas}
N 370 -170 370 -150 {lab=lm_s}
C {lab_pin.sym} 370 -150 0 1 {name=l19 sig_type=std_logic lab=lm_s}
N 370 -200 460 -200 {lab=vss}
C {lab_pin.sym} 460 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode, 180 um: its Vgs leaves M1 100 mV
or more over Vdsat at 1.08 V; low impedance at Lm} 290 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=Ccas
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 0 -230 0 -250 {lab=vcas}
C {lab_pin.sym} 0 -250 0 1 {name=l21 sig_type=std_logic lab=vcas}
N 0 -170 0 -150 {lab=vssrf}
C {lab_pin.sym} 0 -150 0 1 {name=l22 sig_type=std_logic lab=vssrf}
T {cascode gate decoupling, 1.35 pF: 29 ohm at
4 GHz, pole near 21 MHz with vcas's 5.7 kohm.
Bottom plate on VSSRF, M1's own ground: on vss the
output current's return through the vss lead drove
M2's gate, K under 1 near 6.5 GHz on the RF card} -60 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 700 100 2 0 {name=Cc1
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X}
N 700 130 700 150 {lab=out1}
C {lab_pin.sym} 700 150 0 1 {name=l25 sig_type=std_logic lab=out1}
N 700 70 700 50 {lab=ld}
C {lab_pin.sym} 700 50 0 1 {name=l26 sig_type=std_logic lab=ld}
T {0.2 pF: with stage 2's input resistance a
high-pass below the band; tuned out by Ld;
at 12.5 um the step passed 14 dB at ss_cold} 640 170 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rppd.sym} 1050 -200 2 0 {name=Rfb
w=0.5u
l=3.25u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1050 -170 1050 -150 {lab=fb1}
C {lab_pin.sym} 1050 -150 0 1 {name=l61 sig_type=std_logic lab=fb1}
N 1050 -230 1050 -250 {lab=ld}
C {lab_pin.sym} 1050 -250 0 1 {name=l62 sig_type=std_logic lab=ld}
T {R-C feedback, 1.8 kohm: real part for
the match at 3.1 GHz; shorter swings the
low-gain match, longer loses the lower edge} 990 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1050 100 2 0 {name=Cfb
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 1050 130 1050 150 {lab=vg1}
C {lab_pin.sym} 1050 150 0 1 {name=l63 sig_type=std_logic lab=vg1}
N 1050 70 1050 50 {lab=fb1}
C {lab_pin.sym} 1050 50 0 1 {name=l64 sig_type=std_logic lab=fb1}
T {feedback DC block, 1.35 pF: 30 ohm
at 4 GHz, small beside Rfb} 990 170 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 350 400 0 0 {name=Cex
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
N 350 430 350 450 {lab=ls}
C {lab_pin.sym} 350 450 0 1 {name=l71 sig_type=std_logic lab=ls}
N 350 370 350 350 {lab=vg1}
C {lab_pin.sym} 350 350 0 1 {name=l72 sig_type=std_logic lab=vg1}
T {beside M1's Cgs, 0.1 pF: sets the input
resonance with Lg and Ls, so the match no longer
rests on the gate fringe that the MOS cards model
differently; bottom plate on ls} 290 470 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=Rld
w=3u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1400 -230 1400 -250 {lab=ld}
C {lab_pin.sym} 1400 -250 0 1 {name=l81 sig_type=std_logic lab=ld}
N 1400 -170 1400 -150 {lab=sl1}
C {lab_pin.sym} 1400 -150 0 1 {name=l82 sig_type=std_logic lab=sl1}
T {low-gain cut at ld, rppd 3 x 1 um, 110 ohm at tt
(100 to 119 ohm, flat over temperature): most of the step,
ahead of M3, so low gain compresses late; it de-Qs Ld's
tank and makes low gain faster, which stage 2's out2 shunt
partly undoes; in rppd, so the rsil's rise with temperature
sets less of the step} 1340 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 100 0 0 {name=Mld
l=0.13u
w=50u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1400 70 1400 50 {lab=vdd}
C {lab_pin.sym} 1400 50 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1360 100 1340 100 {lab=rangeq}
C {lab_pin.sym} 1340 100 0 0 {name=l84 sig_type=std_logic lab=rangeq}
N 1400 130 1400 150 {lab=sl1}
C {lab_pin.sym} 1400 150 0 1 {name=l85 sig_type=std_logic lab=sl1}
N 1400 100 1400 70 {lab=vdd}
T {ld's switch, 50 um PMOS, source at vdd: full gate
drive and no DC across it (ld sits 70 mV under vdd);
about 30 to 60 ohm on over the corners, a third of the
cut, counted in the step's spread; behind Rld its off
capacitance loads ld little; 120 um cost 0.8 dB of high gain} 1340 170 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/rppd.sym} 1750 -200 0 0 {name=Rby
w=0.5u
l=1.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1750 -230 1750 -250 {lab=fb1}
C {lab_pin.sym} 1750 -250 0 1 {name=l86 sig_type=std_logic lab=fb1}
N 1750 -170 1750 -150 {lab=sb1}
C {lab_pin.sym} 1750 -150 0 1 {name=l87 sig_type=std_logic lab=sb1}
T {Rfb's low-gain bypass, rppd 0.5 x 1.5 um, 0.9 kohm:
with Rfb, about 0.6 kohm in low gain, where the cut at ld
lowers the feedback's gain; holds s11 in low gain (-6.8 dB
without it on the baseband card) and adds a little delay} 1690 -130 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1730 100 0 0 {name=Mby
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1750 70 1750 50 {lab=ld}
C {lab_pin.sym} 1750 50 0 1 {name=l88 sig_type=std_logic lab=ld}
N 1710 100 1690 100 {lab=rangeq}
C {lab_pin.sym} 1690 100 0 0 {name=l89 sig_type=std_logic lab=rangeq}
N 1750 130 1750 150 {lab=sb1}
C {lab_pin.sym} 1750 150 0 1 {name=l90 sig_type=std_logic lab=sb1}
N 1750 100 1790 100 {lab=vdd}
C {lab_pin.sym} 1790 100 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {bypass switch, 10 um PMOS between ld and fb1,
both near vdd: 140 to 320 ohm on, in series with Rby} 1690 170 0 0 0.3 0.3 {layer=8}
