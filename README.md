# JONRA

JONRA is a two-range wideband LNA hard macro for the 3.1 to 4.8 GHz UWB receiver of an automotive
keyless-access and industrial ranging chip, on IHP SG13G2 sg13_lv MOS, from 1.08 to 1.32 V and -40
to 125 C. A source-degenerated cascode, whose common-source device M1 and cascode M2 are joined
through the interstage inductor Lm, drives a resistive-feedback common-source second stage that the
RANGE pin switches between a high-gain and a low-gain load, and a source-follower buffer into 50 ohm.
A current-mirror bias fed from a 50 uA reference current sets every stage. The four inductors are
lumped models with a Q of 10 at 4 GHz, outside the core.

```
               off-core lumped inductors (Q = 10 at 4 GHz), in netlist/jonra_top.spice
               Lg 3.0 nH      Ls 1.25 nH            Lm 0.52 nH             Ld 4.8 nH
RFIN --[Lg]--rfin|      ls|--[Ls]--VSSRF   lm_d|--[Lm]--|lm_s        ld|--[Ld]--VDD
            +----------------------------- jonra_core -------------------------------------+
 rfin --Cin--+-- M1 --lm_d       lm_s-- M2 --ld --Cc1-- stage 2 --out2--Cc2-- follower --Cout-- RFOUT
             |    ^   source: ls        gate: vcas       Rf (fb to in2), PMOS load
             |    +--- Rfb + Cfb <--- ld (R-C feedback)  low-gain shunt: rsil - cap_cmim - NMOS switch
   jonra_bias: IREF -> mirrors -> M1 replica -> 10 kohm -> M1 gate; vcas; vb2 (stage-2 load); vb3, vg3 (buffer)
   RANGE (weak pull-up: open = high gain) -> inverter -> shunt switch; vdd-vss decap 20 pF + 40 pF damped
```

## Results

From the sign-off run of this revision, `signoff run signoff/jonra.toml` (verdict SIGNOFF OPEN), on
the schematic netlists with estimated wire loads: no layout is drawn yet, so no figure is extracted,
and the model does not exist yet. Worst is the worst of the corners tt, ss_hot, ss_cold and ff_cold;
the mismatch row is 30 fixed-seed samples at ss_hot.

| row | limit | worst | at | source |
|---|---|---|---|---|
| s21_hg: high-gain S21, least over the band | at least 13 dB | 13.4 dB | ss_hot | schematic |
| nf_hg: high-gain noise figure from .noise | at most 5 dB | 3.5 dB | ss_hot | schematic |
| s11_hg: high-gain S11 | at most -7 dB | -8.4 dB | ff_cold | schematic |
| s11_lg: low-gain S11 | at most -7 dB | -10.0 dB | ff_cold | schematic |
| gain_step: step at 4 GHz | 10 to 14 dB | 10.9 to 11.5 dB | ss_hot, ss_cold | schematic |
| s21_hg_mismatch: S21 at 4 GHz, 30 samples | at least 12 dB | 14.7 dB | ss_hot | schematic |
| power_hg: supply power, high gain | at most 16 mW | 12.5 mW | tt | schematic |
| k_hg, k_lg: Rollett K, 0.1 to 20 GHz | above 1 | 1.64, 3.90 | ff_cold | schematic |
| delta_hg, delta_lg | below 1 | 0.97 | ff_cold | schematic |
| function_tt: transient gain, -40 dBm at 4 GHz | at least 13 dB | 17.3 dB | tt | schematic |
| function: the same at every corner | at least 13 dB | 15.0 dB | ss_hot | schematic |
| loop_pm_hg, loop_pm_lg: stage-2 loop | at least 45 deg | 89.8, 60.1 deg | ss_cold | schematic |
| idle_hg, idle_lg: output with no input | at most 100 uV | 7.2 uV | ss_cold | schematic |
| model_s21_hg, model_s21_lg | at most 1 dB | not built | | pending |
| p1db_lg (stretch): low-gain input P1dB | at least -20 dBm | -26.4 dBm, missed | tt | schematic |
| s22_hg (stretch): high-gain S22 | at most -10 dB | -10.8 dB | tt | schematic |
| range_settle (stretch, later work) | at most 993.6 ns | not built | | pending |

The project's own rows from the design review, in the same run: the least real part of M1's gate
admittance is 0.23 mS (ff_cold, above 0); the supply current at the sp operating point stays between
10.0 and 11.9 mA; high-gain S21 with the RANGE pin open is 13.4 dB at ss_hot. The planted RANGE
polarity fault is caught by function_tt (5.97 dB against 13). Open items are listed in
signoff/pending; the datasheet is doc/datasheet.md.

## Use

You need ngspice 45, xschem, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest
(matplotlib for `make plots`), and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item is on the
pending list.

Run every bench at the typical corner:

    make sim

Run the tests, the measurement tests and the whole sign-off, as CI does:

    make test

Other targets: `make corners` (every bench at every corner), `make plots` (the datasheet's curves),
`make switch-loss` (high-gain loss to the low-gain switch, at ss_hot and ff_cold).

## Benches

Every bench is a plain ngspice deck in benches/ built on benches/fixture.spice (supply and ground
leads, IREF with 1 Mohm across it, RANGE through 1 kohm, the bench pad models). Every small-signal bench
prints the supply current at its operating point in each range it runs. Where ngspice does not
give a figure directly, the deck writes its vectors with `wrdata` (one scale column, a header of
vector names, complex vectors as two columns) and benches/measure.py reads them from the run folder.

| bench | analysis | figures | data files for measure.py |
|---|---|---|---|
| sp | .sp, 0.1 to 20 GHz in 50 MHz steps, both ranges | S21, S11, S22, step, K, delta, idd_ma, idd_lg_ma | sp_hg.dat, sp_lg.dat: S_1_1, S_2_1, S_1_2, S_2_2 |
| noise | .noise, 3.1 to 4.8 GHz in 0.1 GHz steps | nf_hg_max_db, idd_ma | noise_hg.dat: inoise_spectrum |
| op | .tran, 1 us from a supply ramp, both ranges, read over the last 20 ns | power_hg_mw, idle_hg_uv, idle_lg_uv, idd_drift_pct, idd_drift_lg_pct | none |
| tran | .tran, -40 dBm 4 GHz tone from the operating point | gain_hg_db | tran_hg.dat: v(rfout) |
| loop | .ac from 1 kHz on jonra_core, Tian's probe between its pins fb and in2 | pm_hg_deg, pm_lg_deg, idd_ma, idd_lg_ma | loop_{hg,lg}_{v,i}.dat: v(loopx), i(vloop) |
| p1db | .tran, low gain, 4 GHz tone stepped from -45 dBm in 1 dB steps of 2 ns | ip1db_lg_dbm | p1db_lg.dat: v(rfout) |
| stage | .ac on jonra_core: admittance into its rfin pin without Lg; stage 2's input resistance at its in2 pin in both ranges, ld held at AC ground | ygate_re_min_ms, rin2_hg_ohm, rin2_lg_ohm, idd_ma | none |
| range_open | .sp with the RANGE pin open, then driven low | range_open_v and the sp figures | as sp |

The noise figure takes the 50 ohm source resistor at 290 K, whatever the corner's temperature:
F = 1 + (inoise^2 - 4kTR) / (4k 290 R). The transient gain divides by the available power of a source
whose EMF is 2 sqrt(2 x 50 x P). A loop sweep must start at 10 kHz or lower and end below 0 dB; the
phase margin is the least over every 0 dB crossing, and 180 degrees only when the loop gain never
reaches 0 dB. Any missing file or vector, unparsed line, NaN or short sweep stops measure.py with
an error and no figure.

## Files

| path | contents |
|---|---|
| cells/ | leaf blocks as xschem schematics: jonra_bias, jonra_stage1, jonra_stage2, jonra_buffer |
| netlist/ | jonra_core (the leaves, decap), jonra_top (core and inductors), jonra_ind (inductor model) |
| benches/ | ngspice benches, the bench fixture, measure.py for what ngspice does not measure, and crossings.toml (the sign-off configuration with the three crossing corners added) |
| signoff/ | the locked limits, the configuration, and the pending list |
| tests/ | tests of measure.py with their known-answer cases, and the planted faults |
| scripts/ | datasheet plots and the switch-loss run |
| doc/ | datasheet with its curves, design failures, design review, corner crossings |

The project has no script of its own for the kit's LU.b rule (every N+ area outside a well lies
within 20 um of a substrate tie) or for its wide-line spacing rules. The sign-off's DRC runs the
kit's full deck, which holds both, and the project's rules forbid a second checker of what the
sign-off checks. The layout keeps both by construction: substrate ties every 15 um or closer, and
0.6 um of space beside wide lines.
