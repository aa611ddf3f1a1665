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

From one run of `make crossings` on 24 December 2026, on the schematic netlists (no extracted
core), while the chain was being re-centred for the drawn core. The same schematic gave, at tt,
S21 20.1 dB, step 15.6 dB and 11.3 mA.

| figure | ss_hot_wcs | ff_cold_bcs | ff_hot_low | limit |
|---|---|---|---|---|
| high-gain S21, least over the band | 18.0 dB | 21.1 dB | 18.1 dB | at least 13 dB |
| gain step at 4 GHz | 14.9 dB | 15.4 dB | 14.4 dB | 10 to 14 dB |
| high-gain S11, most over the band | -8.0 dB | -9.1 dB | -7.7 dB | at most -7 dB |
| low-gain S11, most over the band | -8.0 dB | -6.9 dB | -8.1 dB | at most -7 dB |
| Rollett K, least, high gain / low gain | 1.91 / 4.13 | 0.75 / 2.46 | 1.88 / 4.01 | above 1 |
| abs(delta), most | 0.92 | 0.95 | 0.94 | below 1 |
| high-gain S22, most over the band | -13.5 dB | -13.4 dB | -13.7 dB | at most -10 dB (stretch, tt) |
| high-gain noise figure, most over the band | 2.86 dB | 1.52 dB | 2.77 dB | at most 5 dB |
| supply current, sp operating point | 9.98 mA | 12.78 mA | 11.41 mA | |
| supply power, settled (op, 1 us) | 10.8 mW | 16.9 mW | 12.3 mW | at most 16 mW (tt only) |
| idle output, high gain (op, 1 us) | 0.8 nV | 0.02 nV | 0.1 nV | at most 100 uV |
| supply current drift, last two 20 ns windows | 0.003 % | 0.0001 % | 0.0004 % | |

What misses there: the gain step at all three, as it does at tt in the same schematic, so the
step's centring rather than the crossings sets it; and at ff_cold_bcs, the coldest and fastest
case with low-R rsil, high-gain K falls to 0.75 and low-gain S11 to -6.9 dB. Each is to be mended
in the circuit and kept as a row, or listed as open.

## Crossings kept in CI

Two crossings came within 0.4 dB of a limit in the design review (D6) and are project rows in
signoff/jonra.toml through `at` on a locked corner whose passives match the crossing:
s21_hg_ff_low_hot (ff_cold at 1.08 V and 125 C, which is ff_hot_low; its at-run printed the same
18.1 dB as the crossing) and gain_step_ss_hot_wcs (ss_cold at 125 C, which is ss_hot_wcs).
