# JONRA low-gain compression

The stretch row p1db_lg asks for an input 1 dB compression point of at least -20 dBm in low gain at
4 GHz, at tt. The drawn core gives -27.9 dBm (p1db bench, extracted core, tt; the bare schematic gave
-28.0 dBm). High gain compresses later at the input, at -25.2 dBm, although its gain is 12 dB more.
This page finds the block that compresses first, records three attempts at a mend, and says why the
miss stays open.

## The run

`make p1db-nodes` runs benches/p1db_nodes.spice on the extracted core at tt (benches/analysis.toml,
outside CI). It is the p1db bench's stepped tone (4 GHz, 1 dB steps of 2 ns) with every node of the
signal path recorded, and scripts/p1db_nodes.py takes each node's fundamental over the last four
periods of each step. For each node it gives the small-signal gain from the incident wave (at the
first step), and the input power at which that gain has fallen 1 dB. It also gives each node's swing
at the step where RFOUT is 1 dB down. The first node along the chain that compresses with the output
is the block that sets the 1 dB point.

## What it shows

Each node's small-signal gain from the incident wave, and the input power at which it has fallen
1 dB (extracted core, tt, `make p1db-nodes`):

| node | block | high gain | low gain |
|---|---|---|---|
| vg1 (M1's gate) | stage 1 in | -1.5 dB, none by -20 dBm | -2.3 dB, none by -10 dBm |
| lm_d (M1's drain) | stage 1 | 8.4 dB, none | 8.6 dB, none |
| ld (cascode drain) | stage 1 out | 20.7 dB, none by -20 dBm | 24.2 dB, -13.2 dBm |
| in2 (M3's gate) | stage 2 in | 17.8 dB, none by -20 dBm | 21.3 dB, -12.5 dBm |
| out2 (M3's drain) | stage 2 out | 25.0 dB, -22.6 dBm | 12.9 dB, -27.9 dBm |
| g5 (follower gate) | buffer | 24.3 dB, -22.7 dBm | 12.2 dB, -27.8 dBm |
| s5 (follower source) | buffer | 18.5 dB, -25.1 dBm | 6.4 dB, -27.9 dBm |
| RFOUT | | 18.2 dB, -25.2 dBm | 6.0 dB, -27.9 dBm |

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
and 0.32 V (schematic operating point at tt), so neither device leaves saturation. What compresses is
M3's drain current: in2 is a 166 mV swing on M3's gate, which sits 0.22 V over its threshold, and the
low-gain shunt holds out2 so low that no output swing limits it. In high gain, the buffer's
follower, with the 299 mV swing at out2 and g5, sets the 1 dB point at -25.2 dBm; out2 there stays
within 1 dB up to -22.6 dBm, with about 200 mV on in2.

Two things put low gain's 1 dB point under high gain's. Stage 1's gain rises 3.5 dB in low gain (ld:
20.7 to 24.2 dB), because stage 2's input resistance, the feedback resistor over one plus stage 2's
gain, rises from 407 to 1711 ohm (stage bench at tt; 342 to 1522 ohm at ff_cold, finding R5 of the
design review); Ld's tank is off resonance at 4 GHz and Cc1 divides the rise, so it is 3.5 dB and
not the 8 dB or so that the two resistances alone would give. And M3 compresses at a smaller gate
swing in low gain (166 mV) than in high gain (about 200 mV), where the larger gain around the
feedback resistor linearises it.

## Three attempts

Each attempt was a scratch copy of the project, simulated on its extracted core with the sign-off's
benches (sp at tt, ss_hot, ss_cold and ff_cold with the two crossing rows, noise at ss_hot, loop at
the four corners, p1db at tt). The drawn attempts matched their schematics in LVS. None of the copies
is kept in the project. Margin lost against the product is in bold.

| row (limit) | product | A1: second shunt on in2 | A2: shunt moved to in2, M3 57 um | A3: more overdrive on M3 |
|---|---|---|---|---|
| p1db_lg at tt (at least -20 dBm, stretch) | -27.9 dBm | -24.3 dBm | -14.9 dBm | -27.1 dBm |
| s21_hg, least, ss_hot (at least 13 dB) | 14.45 dB | **14.21 dB** | **14.40 dB** | 14.79 dB |
| s11_hg, most (at most -7 dB) | -8.40 dB | -8.72 dB | -8.96 dB | **-7.78 dB** |
| s11_lg, most (at most -7 dB) | -8.60 dB | -11.84 dB | -9.62 dB | **-8.27 dB** |
| gain_step, four corners (10 to 14 dB) | 11.83 to 12.27 dB | **10.57 to 12.73 dB** | **11.69 to 12.79 dB** | **10.69 to 11.92 dB** |
| gain_step_ss_hot_wcs (10 to 14 dB) | 11.71 dB | **10.08 dB** | 11.98 dB | **10.52 dB** |
| nf_hg, ss_hot (at most 5 dB) | 2.97 dB | **3.00 dB** | **3.09 dB** | **3.09 dB** |
| k_hg, least, ff_cold (above 1) | 1.339 | 1.421 | 1.429 | **1.105** |
| loop_pm_lg, least (at least 45 deg) | 60.1 deg | 64.5 deg | 88.3 deg | **58.6 deg** |
| s22_hg at tt (at most -10 dB, stretch) | -10.33 dB | **-9.72 dB** | **-9.29 dB** | -10.43 dB |

- A1 keeps stage 1's load the same in both ranges. A second shunt on in2 (rsil 1 x 26 um, one 20 um
  cap_cmim, a 10 um NMOS switch with its own inverter), off the core with estimated wiring, and the
  out2 switch narrowed to 26 um to hold the step. It gains 3.6 dB, short of the limit, and the step
  spreads to within 0.08 dB of its floor.
- A2 moves the whole low-gain shunt from out2 to in2 (Rsh on in2, three Csh units, a 42 um switch,
  M3 narrowed from 66.5 to 57 um to take capacitance off in2), drawn in the schematic and the layout
  script. It meets the row at -14.9 dBm, and its next limits are ld's swing and the buffer. Its
  high-gain loss to the switch is 0.50 dB at ss_hot (0.48 dB today). But the step's margin falls
  from 1.71 to 1.21 dB, because the in2 switch's on-resistance rises with temperature, and nf_hg
  and s21_hg lose 0.12 and 0.05 dB; the stretch row s22_hg becomes a miss. Versions with M3 as it
  is, or with the shunt off the core and estimated wiring, lost step and noise margin the same way
  (p1db_lg -15.0 dBm; step margin 1.37 to 1.38 dB; nf_hg 3.02 to 3.03 dB; s22_hg -9.1 to -9.4 dB),
  and the drawn one lost 0.2 dB of s21_hg as well.
- A3 narrows M3 from 66.5 to 47.5 um at the same current, for more overdrive, with the switch
  narrowed to 40 um to hold the step. It gains 0.8 dB and costs s11, k_hg, the step and the loop.

## Why it is not mended

A mend is made only where no binding row loses margin. A2 is the one attempt that meets the row,
and it takes margin from gain_step, nf_hg and s21_hg, and turns the stretch row s22_hg into a miss.
So p1db_lg stays a listed miss in signoff/pending, with this page as its reason.

Raising M3's current to linearise it would raise the supply current, which is already 11.4 mA at
tt, against the project's 11.5 mA row and the specification's budget of about 7 mA.
