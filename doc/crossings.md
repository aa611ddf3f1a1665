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

Since the fourth pass, ff_cold_bcs is also a sign-off corner of signoff/jonra.toml,
signoff/jonra_rf.toml and signoff/jonra_core.toml, where every row runs: the low-gain cut in rppd
and rsil is strongest there against the fastest switches, so the step is largest (*JONRA design
review*, F8). benches/crossings.toml, the sign-off configuration with the two crossings that it
lacks added, runs the other two. `make crossings` runs all three and writes every printed figure
and row to build/crossings/summary.txt.

## Figures

From one run of `make crossings` on the extracted core of this revision (the fourth pass: the cut at
ld, the out2 shunt behind 0.34 pF, Rfb's bypass and the follower's gate stopper;
build/crossings/summary.txt), baseband MOS card. The ff_cold_bcs column is the sign-off run's
(`signoff run signoff/jonra.toml`, extracted, baseband card); the crossing run at ff_cold_bcs
printed the same figures.

| figure | ss_hot_wcs | ff_cold_bcs (sign-off corner) | ff_hot_low | limit |
|---|---|---|---|---|
| high-gain S21, least over the band | 13.94 dB | 18.71 dB | 14.17 dB | at least 13 dB |
| gain step at 4 GHz | 10.82 dB | 12.81 dB | 10.85 dB | 10 to 14 dB; centred row 11 to 13 dB |
| gain step at 3.1 / 3.5 / 4.5 / 4.8 GHz | 9.94 / 10.39 / 10.89 / 10.63 dB | 11.72 / 12.32 / 13.06 / 13.06 dB | 10.10 / 10.53 / 10.89 / 10.73 dB | 10 to 14 dB |
| low-gain ripple less high-gain ripple | 0.56 dB | 1.34 dB | 0.62 dB | at most 1.5 dB |
| high-gain less low-gain group delay, widest of the three channel centres | 68.4 ps | 59.4 ps | 57.9 ps | at most 50 ps |
| group delay spread within a channel, high / low gain | 9.3 / 6.6 ps | 5.2 / 8.0 ps | 3.0 / 7.5 ps | at most 50 ps |
| high-gain S11, most over the band | -10.37 dB | -10.14 dB | -10.20 dB | at most -7 dB |
| low-gain S11, most over the band | -9.88 dB | -10.13 dB | -9.90 dB | at most -7 dB |
| Rollett K, least, high gain / low gain | 3.02 / 3.28 | 2.76 / 3.14 | 2.90 / 3.18 | above 1 |
| high-gain S22, most over the band | -12.27 dB | -11.96 dB | -12.98 dB | at most -10 dB (stretch, tt) |
| high-gain noise figure, most over the band | 3.56 dB | 1.92 dB | 3.42 dB | at most 5 dB |
| supply current, sp operating point | 9.36 mA | 11.42 mA | 10.40 mA | 7 to 13 mA |
| supply power, settled (op, 1 us) | 10.1 mW | 15.1 mW | 11.2 mW | at most 16 mW (tt only) |
| idle output, high gain (op, 1 us) | 55.2 uV | 82.5 uV | 62.3 uV | at most 100 uV |
| supply current drift, last two 20 ns windows | 0.0017 % | 0.0001 % | 0.0002 % | |

Not every row holds at the crossings. The step at 3.1 GHz is 9.94 dB at ss_hot_wcs, 0.06 dB under
the 10 dB of step_3g1, and the step at 4 GHz is 10.82 dB at ss_hot_wcs and 10.85 dB at ff_hot_low,
under the 11 dB of the centred row step_4g_centred (the locked gain_step's 10 to 14 dB holds): at
both hot crossings, both with res wcs, the step sits 0.7 to 1.2 dB under ss_hot's at each of the
five frequencies (10.80 to 12.08 dB over the band at ss_hot, with res bcs). The delay difference
misses its 50 ps at all three, as at every sign-off corner on this card (*JONRA datasheet*,
*Modes*). Every other row holds. The least margin of the gain is high-gain S21 at ss_hot_wcs, 13.94
dB, 0.94 dB inside its limit and 0.26 dB under the sign-off corners' least (14.20 dB at ss_hot). The
idle output is DC, not oscillation: the 415 ohm output shunt ties RFOUT to the core's VSS, which
sits above the bench's ground by the VSS lead's drop, and the supply current has settled. High-gain
S22 is under -10 dB at all three.

## Crossings kept in CI

Two crossings came within 0.4 dB of a limit in the design review (D6) and are project rows in
signoff/jonra.toml through `at` on a locked corner whose passives match the crossing:
s21_hg_ff_low_hot (ff_cold at 1.08 V and 125 C, which is ff_hot_low; its at-run in the sign-off
printed the same 14.17 dB as the crossing) and gain_step_ss_hot_wcs (ss_cold at 125 C, which is
ss_hot_wcs; its at-run printed the same 10.82 dB step). The rows of the step across the band and of
the group delay have no such at-run: at ss_hot_wcs they are recorded here, not held in CI.
