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

From one run of `make crossings` on the extracted core, after the re-centring on the drawn core.

| figure | ss_hot_wcs | ff_cold_bcs | ff_hot_low | limit |
|---|---|---|---|---|
| high-gain S21, least over the band | 14.5 dB | 17.4 dB | 14.5 dB | at least 13 dB |
| gain step at 4 GHz | 11.7 dB | 12.1 dB | 11.5 dB | 10 to 14 dB |
| high-gain S11, most over the band | -8.9 dB | -9.4 dB | -8.3 dB | at most -7 dB |
| low-gain S11, most over the band | -9.2 dB | -8.2 dB | -8.5 dB | at most -7 dB |
| Rollett K, least, high gain / low gain | 2.04 / 3.74 | 1.33 / 3.05 | 1.94 / 3.69 | above 1 |
| abs(delta), most | 0.925 | 0.948 | 0.945 | below 1 |
| high-gain S22, most over the band | -9.9 dB | -11.0 dB | -10.6 dB | at most -10 dB (stretch, tt) |
| high-gain noise figure, most over the band | 2.90 dB | 1.54 dB | 2.83 dB | at most 5 dB |
| supply current, sp operating point | 10.1 mA | 12.9 mA | 11.5 mA | |
| supply power, settled (op, 1 us) | 10.9 mW | 17.0 mW | 12.5 mW | at most 16 mW (tt only) |
| idle output, high gain (op, 1 us) | 1.3 nV | 0.04 nV | 8.1 nV | at most 100 uV |
| supply current drift, last two 20 ns windows | 0.003 % | 0.0001 % | 0.0003 % | |

Every binding row holds at the three crossings. The supply power at ff_cold_bcs, 17.0 mW, is over
16 mW, which the specification holds at the typical corner only. High-gain S22 at ss_hot_wcs,
-9.9 dB, is over the stretch row's -10 dB, which the specification asks for at the typical corner.

## Crossings kept in CI

Two crossings came within 0.4 dB of a limit in the design review (D6) and are project rows in
signoff/jonra.toml through `at` on a locked corner whose passives match the crossing:
s21_hg_ff_low_hot (ff_cold at 1.08 V and 125 C, which is ff_hot_low; its at-run printed the same
14.5 dB as the crossing) and gain_step_ss_hot_wcs (ss_cold at 125 C, which is ss_hot_wcs).
