# JONRA low-gain compression

Low gain is the mode for strong nearby transmitters, so it must compress later at the input than
high gain. The stretch row p1db_lg asks for an input 1 dB compression point of at least -20 dBm in
low gain at 4 GHz, at tt. The design aims at -20 dBm or better at every corner and at least 6 dB
above high gain's point.

## How low gain is cut

The 12 dB step is split between two RANGE-switched shunts in stage 2, and each switch has its
source at vss and rangeb on its gate.

| shunt | path | share of the step at 4 GHz, tt | what it sets |
|---|---|---|---|
| input | in2, Rsh2 (rsil 1 x 4 um, 37 ohm), Csh3 and Csh4 (2.7 pF), Msw2 (80 um), vss | about 7 dB | M3's gate swing |
| output | out2, Rsh (rsil, 2.5 ohm), Csh1 and Csh2 (0.15 pF), Msw (20 um), vss | about 4.5 dB | the rest of the step |

The input shunt works against Cc1, stage 1's 0.26 pF coupling capacitor, so it cuts M3's gate swing
by about 7 dB compared with high gain at the same input. The output shunt is set by its capacitor,
not by the rsil or the switch, because both of those rise by about 50 % from -40 to 125 C. M3 is
44 um wide, so it runs with more overdrive at its 2.2 mA than the 66.5 um device did, and its
open-loop swing in low gain compresses later.

The input shunt cannot take more of the step. Through Cc1 it adds capacitance to Ld's tank, which
pulls stage 1's load resonance down into the band in low gain. That raises ld at 3.1 GHz, lowers it
at 4.8 GHz and moves the input match through stage 1's feedback network. A 23 ohm shunt gives
s11_lg of -8.5 dB and a steeper step across the band.

## Node swings

The table below comes from the p1db_nodes deck's stepped 4 GHz tone and scripts/p1db_nodes.py, run
on the schematic at tt with the deck's node names changed to the schematic's hierarchy. `make
p1db-nodes` itself runs only on the drawn core, and the drawn core does not yet carry these sizes.
Each entry is the node's small-signal gain from the incident wave, and the input power at which that
gain has fallen 1 dB.

| node | block | high gain | low gain |
|---|---|---|---|
| vg1 (M1's gate) | stage 1 in | 0.2 dB, none by -20 dBm | 3.5 dB, none by -10 dBm |
| lm_d (M1's drain) | stage 1 | 9.8 dB, none | 7.1 dB, none |
| ld (cascode drain) | stage 1 out | 21.4 dB, none by -20 dBm | 22.2 dB, -12.1 dBm |
| in2 (M3's gate) | stage 2 in | 18.5 dB, none by -20 dBm | 11.0 dB, -12.6 dBm |
| out2 (M3's drain) | stage 2 out | 28.3 dB, -24.4 dBm | 16.7 dB, -16.9 dBm |
| g5 (follower gate) | buffer | 27.7 dB, -24.5 dBm | 16.1 dB, -16.9 dBm |
| s5 (follower source) | buffer | 20.8 dB, -29.4 dBm | 9.3 dB, -19.6 dBm |
| RFOUT | | 20.5 dB, -29.5 dBm | 9.0 dB, -19.7 dBm |

The swing at the step where RFOUT is 1 dB down (fundamental amplitude) is as follows.

| node | high gain, -29 dBm in | low gain, -19 dBm in |
|---|---|---|
| ld | 137 mV | 456 mV |
| in2 | 97 mV | 125 mV |
| out2 | 282 mV | 226 mV |
| s5 | 108 mV | 91 mV |
| RFOUT | 104 mV | 87 mV |

In both ranges the follower now sets the 1 dB point. Stage 2 stays within 1 dB up to -16.9 dBm in
low gain. The follower's 2.2 mA tail current limits the current that it can pull from its load on
the negative half-cycle. That load is the 50 ohm port in parallel with the 410 ohm Rout, so the
follower clips near 90 to 100 mV at s5. Rout takes about 1 dB of this headroom. In high gain the
same limit puts the 1 dB point at -29.5 dBm.

## Results

The figures come from the p1db bench on the schematic (`signoff sim signoff/jonra.toml p1db
--corner CORNER --schematic`), one run per corner.

| corner | high gain | low gain | low less high |
|---|---|---|---|
| tt | -29.5 dBm | -19.7 dBm | 9.7 dB |
| ss_hot | -28.6 dBm | -18.5 dBm | 10.1 dB |
| ss_cold | -31.2 dBm | -20.0 dBm | 11.1 dB |
| ff_cold | -29.8 dBm | -20.4 dBm | 9.4 dB |

Low gain is at least 9.4 dB above high gain at every corner. It meets -20 dBm at tt and ss_hot. It
misses by 0.03 dB at ss_cold and by 0.43 dB at ff_cold. The follower's tail current is the next
limit. About 2.5 mA in M6, or an s22 mend that does not load rfout, would give 1 dB more.

Before this change, low gain compressed first. The step was taken almost wholly by the out2 shunt,
which raised stage 2's input resistance from about 400 to 1700 ohm. Stage 1's gain then rose in low
gain, and M3's gate swung as far as in high gain with no feedback to linearise it. On the
schematic at tt that gave -23.6 dBm in low gain against -27.6 dBm in high gain. Three earlier
attempts on the drawn core (a second shunt on in2, the whole shunt moved to in2, and more overdrive
on M3) reached -24.3, -14.9 and -27.1 dBm. The one that met the row took margin from the step,
noise and s22.
