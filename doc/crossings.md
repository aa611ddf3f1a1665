# Corner crossings

The locked corners pair the passives against the transistors where that is worse for this circuit
(*JONRA design review*, R7): ss_hot with low-R rsil, ff_cold with high-R rsil. The usual pairings that
this leaves out, and fast and hot at the low supply, are run once outside CI before the corners
close, as the specification asks, with the sp, noise and op benches at each.

| crossing | process | vdd | temp | res, cap, hbt | why |
|---|---|---|---|---|---|
| ss_hot_wcs | ss | 1.08 V | 125 C | wcs, wcs, wcs | the usual slow pairing: slow-hot with high-R rsil |
| ff_cold_bcs | ff | 1.32 V | -40 C | bcs, bcs, bcs | the usual fast pairing: fast-cold with low-R rsil |
| ff_hot_low | ff | 1.08 V | 125 C | wcs, bcs, bcs | fast process with the least supply and the most heat |

`make crossings` runs them through benches/crossings.toml, the sign-off configuration with these
three corners added, and writes every printed figure and row to build/crossings/summary.txt.

## Figures

From one run of `make crossings` on the extracted core of this revision (the stabilising revision,
with Ccas on VSSRF, the whole decap damped and Cex beside M1; build/crossings/summary.txt), baseband
MOS card.

| figure | ss_hot_wcs | ff_cold_bcs | ff_hot_low | limit |
|---|---|---|---|---|
| high-gain S21, least over the band | 13.99 dB | 18.97 dB | 14.19 dB | at least 13 dB |
| gain step at 4 GHz | 12.70 dB | 11.10 dB | 11.19 dB | 10 to 14 dB |
| gain step at 3.1 / 4.8 GHz | 11.94 / 16.20 dB | 12.84 / 14.85 dB | 12.07 / 13.88 dB | aim 10 to 14 dB |
| high-gain S11, most over the band | -10.46 dB | -10.11 dB | -9.94 dB | at most -7 dB |
| low-gain S11, most over the band | -10.14 dB | -13.16 dB | -12.18 dB | at most -7 dB |
| Rollett K, least, high gain / low gain | 2.47 / 2.26 | 2.35 / 1.99 | 2.38 / 2.16 | above 1 |
| high-gain S22, most over the band | -11.73 dB | -12.75 dB | -13.14 dB | at most -10 dB (stretch, tt) |
| high-gain noise figure, most over the band | 3.75 dB | 2.09 dB | 3.81 dB | at most 5 dB |
| supply current, sp operating point | 9.33 mA | 11.37 mA | 10.33 mA | 7 to 13 mA |
| supply power, settled (op, 1 us) | 10.1 mW | 15.0 mW | 11.2 mW | at most 16 mW (tt only) |
| idle output, high gain (op, 1 us) | 54.8 uV | 82.0 uV | 61.6 uV | at most 100 uV |
| supply current drift, last two 20 ns windows | 0.002 % | 0 % | 0.0003 % | |

Every binding row holds at the three crossings. The least margin is high-gain S21 at ss_hot_wcs,
13.99 dB, 0.99 dB inside its limit and 0.30 dB under the locked corners' least (14.29 dB at ss_hot).
The idle output is DC, not oscillation: the 415 ohm output shunt ties RFOUT to the core's VSS,
which sits above the bench's ground by the VSS lead's drop, and the supply current has settled.
High-gain S22 is under -10 dB at all three. The step at 4.8 GHz is over the second pass's aim of
14 dB at ss_hot_wcs and ff_cold_bcs (open item step_band_edges); at 3.1 GHz it is within the aim at
all three.

## Crossings kept in CI

Two crossings came within 0.4 dB of a limit in the design review (D6) and are project rows in
signoff/jonra.toml through `at` on a locked corner whose passives match the crossing:
s21_hg_ff_low_hot (ff_cold at 1.08 V and 125 C, which is ff_hot_low; its at-run in the sign-off
printed the same 14.19 dB as the crossing) and gain_step_ss_hot_wcs (ss_cold at 125 C, which is
ss_hot_wcs; its at-run printed the same 12.70 dB step).
