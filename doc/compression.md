# JONRA low-gain compression

Low gain is the mode for strong nearby transmitters, so it must compress later at the input than
high gain. The stretch row p1db_lg asks for an input 1 dB compression point of at least -20 dBm in
low gain at 4 GHz, at tt. The project rows p1db_lg_corners and p1db_lg_over_hg hold -20 dBm or
better at every corner and at least 6 dB above high gain's point.

## How low gain is cut

The 12 dB step is split between two RANGE-switched shunts in stage 2, and each switch has its
source at vss and rangeb on its gate.

| shunt | path | what it sets |
|---|---|---|
| input | in2, Rsh2 (rsil 1 x 1 um, about 9 ohm), Csh3 (1.35 pF), Msw2 (80 um), vss | M3's gate swing: most of the step |
| output | out2, Rsh (rsil, 2.5 ohm), Csh1 and Csh2 (0.16 pF in all), Msw (20 um), vss | the rest of the step |

The input shunt works against Cc1, stage 1's 0.26 pF coupling capacitor, so in low gain M3's gate
swings less than in high gain at the same input. The output shunt is set by its capacitor, not by
the rsil or the switch, because both of those rise by about 50 % from -40 to 125 C. M3 is 44 um
wide, so it runs with more overdrive at its 2.2 mA than the 66.5 um device did. The input shunt's
capacitor, 29 ohm at 4 GHz, sets more of its impedance than Rsh2 with the switch's on-resistance,
about 19 ohm, so the rsil's and the switch's rise with temperature moves the cut little: the
step spans 10.6 to 13.5 dB over the corners and 10.5 to 13.1 dB at the crossings. A shunt set by its
resistance (28 ohm with 2.7 pF) spread it from 9.8 to 13.2 dB.

The input shunt cannot take much more of the step. Through Cc1 it adds capacitance to Ld's tank,
which pulls stage 1's load resonance down into the band in low gain. That raises ld at 3.1 GHz,
lowers it at 4.8 GHz and moves the input match through stage 1's feedback network. A 23 ohm shunt
gave s11_lg of -8.5 dB on the schematic and a steeper step across the band.

## Node swings

`make p1db-nodes` runs the p1db_nodes deck's stepped 4 GHz tone on the extracted core at tt and
scripts/p1db_nodes.py reads each node. Each entry is the node's small-signal gain from the incident
wave, and the input power at which that gain has fallen 1 dB ("none" where it has not by the sweep's
end, -20 dBm in high gain and -10 dBm in low gain).

| node | block | high gain | low gain |
|---|---|---|---|
| vg1 (M1's gate) | stage 1 in | -1.3 dB, none | 3.4 dB, none |
| lm_d (M1's drain) | stage 1 | 8.9 dB, none | 6.5 dB, none |
| ld (cascode drain) | stage 1 out | 21.4 dB, none | 22.4 dB, -12.9 dBm |
| in2 (M3's gate) | stage 2 in | 17.8 dB, none | 8.6 dB, -13.1 dBm |
| out2 (M3's drain) | stage 2 out | 25.4 dB, -22.2 dBm | 13.2 dB, -15.7 dBm |
| g5 (follower gate) | buffer | 24.7 dB, -22.3 dBm | 12.5 dB, -15.7 dBm |
| s5 (follower source) | buffer | 18.8 dB, -25.0 dBm | 6.7 dB, -16.6 dBm |
| RFOUT | | 18.5 dB, -25.1 dBm | 6.4 dB, -16.6 dBm |

The swing at the step where RFOUT is 1 dB down (fundamental amplitude, same run) is as follows.

| node | high gain, -25 dBm in | low gain, -16 dBm in |
|---|---|---|
| ld | 223 mV | 643 mV |
| in2 | 145 mV | 130 mV |
| out2 | 314 mV | 206 mV |
| s5 | 139 mV | 96 mV |
| RFOUT | 133 mV | 92 mV |

In low gain the input shunt cuts M3's gate swing to 130 mV at -16 dBm, against 145 mV in high gain
9 dB lower, and stage 2 stays within 1 dB up to -15.7 dBm. The follower sets the 1 dB point in both
ranges: its tail limits the current that it can pull from its load on the negative half-cycle, and
that load is the 50 ohm port in parallel with the 415 ohm Rout.

## Results

The figures come from the p1db bench on the extracted core, in the sign-off run of this revision
(`signoff run signoff/jonra.toml`, rows p1db_lg, p1db_lg_corners and p1db_lg_over_hg).

| corner | high gain | low gain | low less high |
|---|---|---|---|
| tt | -25.1 dBm | -16.6 dBm | 8.4 dB |
| ss_hot | -25.2 dBm | -15.5 dBm | 9.8 dB |
| ss_cold | -27.4 dBm | -17.4 dBm | 10.0 dB |
| ff_cold | -24.8 dBm | -17.5 dBm | 7.2 dB |

Low gain is at least 7.2 dB above high gain and at -17.6 dBm or higher at every corner. On the
schematic before the buffer's tail went back to 120 um, the follower's 2.2 mA tail held low gain to
-19.7 dBm at tt and -20.4 dBm at ff_cold.

Before this change, low gain compressed first. The step was taken almost wholly by the out2 shunt,
which raised stage 2's input resistance from about 400 to 1700 ohm. Stage 1's gain then rose in low
gain, and M3's gate swung as far as in high gain with no feedback to linearise it: -27.9 dBm in low
gain against -25.2 dBm in high gain at tt on the drawn core. Three earlier attempts on the drawn core
(a second shunt on in2, the whole shunt moved to in2, and more overdrive on M3) reached -24.3, -14.9
and -27.1 dBm. The one that met the row took margin from the step, noise and s22; the split shunts
above meet it with every binding row held.
