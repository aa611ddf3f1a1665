# JONRA low-gain compression

The stretch row p1db_lg asks for an input 1 dB compression point of at least -20 dBm in low gain at
4 GHz, at tt. The drawn core gives -27.9 dBm (p1db bench, extracted core, tt; the bare schematic gave
-28.0 dBm). High gain compresses later at the input, at -25.2 dBm, although its gain is 12 dB more.
This page finds the block that compresses first and says why the miss stays open.

## The run

`make p1db-nodes` runs benches/p1db_nodes.spice on the extracted core at tt (benches/analysis.toml,
outside CI). It is the p1db bench's stepped tone (4 GHz, 1 dB steps of 2 ns) with every node of the
signal path recorded, and scripts/p1db_nodes.py takes each node's fundamental over the last four
periods of each step. For each node it gives the input power at which the node's gain from the
source has fallen 1 dB. It also gives each node's swing at the step where RFOUT is 1 dB down. The
first node along the chain that compresses with the output is the block that sets the 1 dB point.

## What it shows

Input power at which each node's gain has fallen 1 dB (extracted core, tt, `make p1db-nodes`):

| node | block | high gain | low gain |
|---|---|---|---|
| vg1 (M1's gate) | stage 1 in | none by -20 dBm | none by -10 dBm |
| lm_d, lm_s (M1's drain, M2's source) | stage 1 | none | none |
| ld (cascode drain) | stage 1 out | none by -20 dBm | -13.2 dBm |
| in2 (M3's gate) | stage 2 in | none by -20 dBm | -12.5 dBm |
| out2 (M3's drain) | stage 2 out | -22.6 dBm | -27.9 dBm |
| g5, s5 (follower gate, source) | buffer | -22.7, -25.1 dBm | -27.8, -27.9 dBm |
| RFOUT | | -25.2 dBm | -27.9 dBm |

Swing at the step where RFOUT is 1 dB down (fundamental amplitude):

| node | high gain, -25 dBm in | low gain, -27 dBm in |
|---|---|---|
| ld | 204 mV | 231 mV |
| in2 | 146 mV | 166 mV |
| out2 | 299 mV | 54 mV |
| RFOUT | 128 mV | 25 mV |

In low gain, stage 2 compresses first. Its input in2 stays linear up to -12.5 dBm, but its output
out2 compresses with the output at -27.9 dBm. The swing at out2 is then only 54 mV, and M3's Vds
stays at 0.55 V or more and the PMOS load's at 0.53 V or more, against saturation voltages of 0.22
and 0.32 V (schematic operating point at tt), so neither device leaves saturation. What compresses is M3's
drain current: in2 is a 166 mV swing on M3's gate, which sits 0.22 V over its threshold, and the
low-gain shunt holds out2 so low that no output swing limits it. In high gain, the buffer's
follower, with the 299 mV swing at out2 and g5, is what sets the 1 dB point at -25.2 dBm.

M3's gate swings more in low gain because stage 1's gain rises when RANGE is low. Stage 2's input
resistance is the feedback resistor divided by one plus stage 2's gain: 342 ohm in high gain and
1522 ohm in low gain (stage bench at ff_cold, finding R5 of the design review). Ld's loss, with a Q of 10, is about
1.58 kohm in parallel at 4 GHz. So ld's load is about 280 ohm in high gain and about 770 ohm in low
gain, and stage 1's gain is about 8.8 dB higher in low gain. Stage 2 therefore takes a step of about
21 dB so that the chain steps by 12 dB, and its input carries 8.8 dB more swing at each input level.

## Why it is not mended

Meeting -20 dBm needs about 8 dB less swing on in2 in low gain. That is the 8.8 dB by which stage 1's
gain rises. The mend that reaches it keeps stage 1's load the same in both ranges: a second switched
shunt, about 440 ohm through a capacitor and an NMOS switch from in2 to vss, closed in low gain, with
the out2 shunt weakened so that the step stays near 12 dB. That would put the low-gain 1 dB point near
-19 dBm. But the second switch's off capacitance would sit on in2 in high gain. The out2 switch
already costs high gain 0.48 dB at ss_hot (`make switch-loss`), and high-gain S21 has 1.45 dB of
margin at ss_hot, the binding row's worst corner. A second switch on the high-impedance interstage
node would take a like share of that margin, and it would move s11_lg, k_lg and loop_pm_lg as well.
A mend is made only where no binding row loses margin. So p1db_lg stays a listed miss in
signoff/pending, with this analysis as its reason.

Raising M3's overdrive to linearise its current would need more stage-2 current. The settled supply
current is already 11.4 mA at tt, against the project's 11.5 mA row and the specification's budget
of about 7 mA.
