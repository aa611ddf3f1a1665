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

From one run of `make crossings` on the extracted core of this revision (the second pass's redrawn
core, build/crossings/summary.txt).

| figure | ss_hot_wcs | ff_cold_bcs | ff_hot_low | limit |
|---|---|---|---|---|
| high-gain S21, least over the band | 14.42 dB | 17.81 dB | 14.55 dB | at least 13 dB |
| gain step at 4 GHz | 13.08 dB | 10.55 dB | 10.92 dB | 10 to 14 dB |
| gain step at 3.1 / 4.8 GHz | 9.96 / 15.76 dB | 10.64 / 13.90 dB | 9.93 / 13.58 dB | aim 10 to 14 dB |
| high-gain S11, most over the band | -9.18 dB | -9.26 dB | -8.39 dB | at most -7 dB |
| low-gain S11, most over the band | -11.69 dB | -10.47 dB | -13.84 dB | at most -7 dB |
| Rollett K, least, high gain / low gain | 2.08 / 3.68 | 1.28 / 3.45 | 1.99 / 3.67 | above 1 |
| high-gain S22, most over the band | -9.97 dB | -10.75 dB | -10.91 dB | at most -10 dB (stretch, tt) |
| high-gain noise figure, most over the band | 3.32 dB | 1.86 dB | 3.35 dB | at most 5 dB |
| supply current, sp operating point | 9.34 mA | 11.38 mA | 10.35 mA | 7 to 13 mA |
| supply power, settled (op, 1 us) | 10.1 mW | 15.0 mW | 11.2 mW | at most 16 mW (tt only) |
| idle output, high gain (op, 1 us) | 54.8 uV | 82.0 uV | 61.6 uV | at most 100 uV |
| supply current drift, last two 20 ns windows | 0.002 % | 0.0001 % | 0.0003 % | |

Every binding row holds at the three crossings. The idle output is DC, not oscillation: the 415 ohm
output shunt ties RFOUT to the core's VSS, which sits above the bench's ground by the VSS lead's drop,
and the supply current has settled. High-gain S22 at ss_hot_wcs, -9.97 dB, is over the stretch row's
-10 dB, which the specification asks for at the typical corner. The step at 3.1 GHz falls under the
second pass's aim of 10 dB at ss_hot_wcs and ff_hot_low, and at 4.8 GHz over 14 dB at ss_hot_wcs
(open item step_band_edges).

## Crossings kept in CI

Two crossings came within 0.4 dB of a limit in the design review (D6) and are project rows in
signoff/jonra.toml through `at` on a locked corner whose passives match the crossing:
s21_hg_ff_low_hot (ff_cold at 1.08 V and 125 C, which is ff_hot_low; its at-run printed the same
14.55 dB as the crossing) and gain_step_ss_hot_wcs (ss_cold at 125 C, which is ss_hot_wcs).
