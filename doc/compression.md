# JONRA low-gain compression

Low gain is the mode for strong nearby transmitters, so it must compress later at the input than
high gain. The stretch row p1db_lg asks for an input 1 dB compression point of at least -20 dBm in
low gain at 4 GHz, at tt. The project rows p1db_lg_corners and p1db_lg_over_hg hold -20 dBm or
better at every corner and at least 6 dB above high gain's point.

## How low gain is cut

The step is split between a cut at stage 1's output and stage 2's rsil shunt load, each switched by
RANGE. Stage 2 compresses on its input: M3's gate swing sets the 1 dB point in both ranges, so low
gain's point is high gain's plus whatever the cut takes off ahead of M3.

| cut | path | what it sets |
|---|---|---|
| at ld | ld, Rld (rppd 3 x 1 um, 110 ohm), Mld (50 um PMOS, source at vdd, rangeq on its gate), vdd | most of the step, ahead of M3: M3's gate swings less in low gain |
| on out2 | out2, Rsh (rsil 0.5 x 5 um, 85 ohm), Csh1 (0.34 pF), Msw (60 um NMOS, rangeb on its gate), vss | the rest of the step, after M3 |
| Rfb's bypass | fb1, Rby (rppd 0.5 x 1.5 um, 0.9 kohm), Mby (10 um PMOS), ld | the low-gain match, where the cut at ld lowers the feedback's gain |

M3 is 44 um wide at 2.6 mA (M4 at 110 um, 52 times its mirror; 2.63 mA at tt in an
operating-point run of the schematic), so it runs with more overdrive than at 2.2 mA; the buffer's
tail gave up one finger, about 0.4 mA, to pay for it. A split that put more of the step
on out2 (about 70 ohm there, 200 ohm at ld) kept low gain's delay closer to high gain's, but with the
out2 shunt heavy, M3 swung as far in low gain as in high gain for the same output: low gain
compressed at -21.0 dBm at tt on the schematic.

## Node swings

The p1db_nodes deck's stepped 4 GHz tone on the extracted core (`signoff sim benches/analysis.toml
p1db_nodes` at tt and at ss_cold, read by scripts/p1db_nodes.py; `make p1db-nodes` runs tt). Each
entry is the node's small-signal gain from the incident wave, and the input power at which that gain
has fallen 1 dB ("none" where it has not by the sweep's end, -20 dBm in high gain and -10 dBm in low
gain).

| node | block | high gain, tt | low gain, tt | high gain, ss_cold | low gain, ss_cold |
|---|---|---|---|---|---|
| vg1 (M1's gate) | stage 1 in | -0.7 dB, none | 1.1 dB, none | | |
| ld (cascode drain) | stage 1 out | 21.3 dB, none | 13.3 dB, none | 22.3 dB, none | 14.5 dB, none |
| in2 (M3's gate) | stage 2 in | 18.9 dB, none | 10.8 dB, none | 20.0 dB, none | 12.1 dB, none |
| out2 (M3's drain) | stage 2 out | 25.7 dB, -23.3 dBm | 13.5 dB, -16.1 dBm | 26.0 dB, -25.9 dBm | 13.7 dB, -18.7 dBm |
| g5 (follower gate) | buffer | 25.0 dB, -23.3 dBm | 12.8 dB, -16.1 dBm | | |
| RFOUT | | 18.5 dB, -26.2 dBm | 6.5 dB, -17.1 dBm | 18.9 dB, -28.6 dBm | 6.7 dB, -19.6 dBm |

The swing at the step where RFOUT is 1 dB down (fundamental amplitude, same runs):

| node | high gain, tt, -26 dBm in | low gain, tt, -17 dBm in | high gain, ss_cold, -28 dBm in | low gain, ss_cold, -19 dBm in |
|---|---|---|---|---|
| ld | 193 mV | 208 mV | 172 mV | 188 mV |
| in2 | 144 mV | 155 mV | 131 mV | 144 mV |
| out2 | 289 mV | 192 mV | 235 mV | 154 mV |
| RFOUT | 119 mV | 84 mV | 97 mV | 67 mV |

M3's gate swings 130 to 155 mV at the 1 dB point in both ranges at both corners: stage 2's input sets
compression. In low gain the cut at ld takes 8 dB off in2 (10.8 against 18.9 dB of gain at tt), so
low gain compresses about 8 to 9 dB later than high gain. At ss_cold, where M3's overdrive is least
(1.08 V, -40 C), both points are about 2.5 dB lower than at tt.

## Results

The figures come from the p1db bench on the extracted core: baseband card from the sign-off run of
this revision (`signoff run signoff/jonra.toml`, rows p1db_lg, p1db_lg_corners and p1db_lg_over_hg),
every corner from the parameter files of `make model-params` (model/jonra_params_CORNER.svh, the
same bench at each corner), and the RF card from `make model-params` with `--card rf`
(model/jonra_params_rf_CORNER.svh).

| corner | high gain, baseband | low gain, baseband | low less high | high gain, RF card | low gain, RF card |
|---|---|---|---|---|---|
| tt | -26.2 dBm | -17.1 dBm | 9.0 dB | -28.0 dBm | -18.7 dBm |
| ss_hot | -25.8 dBm | -16.5 dBm | 9.3 dB | -27.6 dBm | -18.1 dBm |
| ss_cold | -28.6 dBm | -19.6 dBm | 9.0 dB | -30.3 dBm | -21.0 dBm |
| ff_cold | -26.1 dBm | -17.2 dBm | 9.0 dB | -28.1 dBm | -18.8 dBm |
| ff_cold_bcs | -26.2 dBm | -16.4 dBm | 9.8 dB | -28.0 dBm | -17.9 dBm |

On the baseband card low gain is at least 8.96 dB above high gain and at -19.6 dBm or higher at
every corner (p1db_lg_corners' margin is 0.44 dB at ss_cold; it was 1.48 dB before the in2 shunt
went). On the RF card in threes low gain compresses at -21.0 dBm at ss_cold; signoff/jonra_rf.toml
gates only the locked p1db_lg at tt (-18.7 dBm), so that figure stands in signoff/pending.
