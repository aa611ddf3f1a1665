# JONRA

JONRA is a two-range wideband LNA hard macro for the 3.1 to 4.8 GHz UWB receiver of an automotive
keyless-access and industrial ranging chip, on IHP SG13G2 sg13_lv MOS, from 1.08 to 1.32 V and -40
to 125 C. A source-degenerated cascode, whose common-source device M1 and cascode M2 are joined
through the interstage inductor Lm, drives a resistive-feedback common-source second stage and a
source-follower buffer into 50 ohm. The RANGE pin sets high gain or low gain; low gain is about
12 dB lower across the whole band and keeps high gain's band shape. A current-mirror bias fed from a
50 uA reference current sets every stage. The four inductors are lumped models with a Q of 10 at
4 GHz, outside the core. Ls and the cascode gate's decoupling Ccas return to their own ground pin,
VSSRF, apart from the VSS that the output current returns through.

```
               off-core lumped inductors (Q = 10 at 4 GHz), in netlist/jonra_top.spice
               Lg 2.05 nH     Ls 0.775 nH           Lm 1.4 nH              Ld 6.3 nH
RFIN --[Lg]--rfin|      ls|--[Ls]--VSSRF   lm_d|--[Lm]--|lm_s        ld|--[Ld]--VDD
            +----------------------------- jonra_core -----------------------------------------+
 rfin --Cin--+-- M1 --lm_d       lm_s-- M2 --ld --Cc1-- in2 -- stage 2 --out2--Cc2-- g5 --Rst-- follower --Cout-- RFOUT
        vg1  |    ^   source: ls  gate: vcas |    stage 2: Rf (out2 to fb), PMOS load; fb joined to in2 in jonra_top
             |    +-- Cfb -- fb1 -- Rfb -----+    out2's low-gain shunt: Rsh (rsil, 85 ohm) - Csh1 (0.34 pF) - Msw - vss
             |           fb1 -- Rby -- Mby --+    Rfb's bypass, closed in low gain
             |         VDD -- Mld -- Rld ----+    the low-gain cut at ld: 110 ohm rppd through a PMOS switch
             +--- Cex (97 fF) --- ls                     Ccas (1.35 pF) from vcas to vssrf, the core's pin joined to VSSRF
   jonra_bias: IREF -> mirrors -> M1 replica (cascode of M1 and M2 fingers) -> 10 kohm -> M1 gate; vcas, vg3 one resistor below vdd; vb2, vb3
   RANGE (weak pull-up: open = high gain) -> inverter -> rangeb (Msw) -> second inverter -> rangeq (Mld, Mby)
   vdd-vss decap 45.5 pF, all through 4 ohm; Rst, 118 ohm, is the follower's gate stopper
```

In low gain three switches close. Mld, a PMOS with its source at vdd, puts Rld, 110 ohm of rppd,
from ld to vdd: the cut that takes most of the step, ahead of stage 2's input device M3, so that
low gain compresses later than high gain. Msw, an NMOS with its source at vss, puts stage 2's rsil
shunt load on out2 behind a 0.34 pF DC block: the rest of the step, after M3. Mby bypasses part of
Rfb, stage 1's feedback resistor, with Rby, which holds the low-gain input match. The PMOS switches
take rangeq from a second inverter in stage 2, so the pin itself reaches no gate beside ld. The
follower's gate stopper Rst holds K above the band. Sizes and their reasons are in the datasheet's
*Blocks* and beside each device in cells/.

The core is drawn in Magic by layout/jonra_core.tcl from the kit's device generators, 363 x 222 um,
in signal order with direct RF wires, and every bench simulates its extracted netlist (capacitance
only). A real-number SystemVerilog model, model/jonra_rnm.sv, with one committed parameter file a
corner and MOS card, serves system simulation.

JONRA has no logic. It has no clocked or synthesised circuit, so it has no OpenROAD flow, no logic
bench and no logic fault. The RANGE inverters are four transistors inside the core.

## Results

From the sign-off runs of this revision: `signoff run signoff/jonra.toml` (the extracted core on the
kit's baseband MOS card, one instance a finger as Magic extracts it), which ends **SIGNOFF OPEN** on
one row, delay_step, which stands in signoff/pending; `signoff run signoff/jonra_rf.toml` (the same
extracted core on the kit's RF MOS card, rfmode=1, in three-finger instances from `make rf-netlist`),
which ends SIGNOFF PASS; and `signoff run signoff/jonra_core.toml` (DRC, LVS, extraction, area and
M1's gate conductance), which ends SIGNOFF PASS. Every other row of both configurations is met, and
every planted fault is caught. The runs' reports are copied in build/final/.

The datasheet, doc/datasheet.md, gives every row with its run and, in its section *Device models*,
the five netlistings of the MOS cards. Worst is the worst of the five sign-off corners: tt, ss_hot,
ss_cold, ff_cold, and ff_cold_bcs (ff, 1.32 V, -40 C, res, cap and hbt bcs), the usual fast
pairing, a sign-off corner since this revision. The mismatch rows are 30 fixed-seed samples at
ss_hot. Every figure of both card columns is extracted (a transistor bench on the extracted core),
except the model rows, which are the real-number model against it, each card with its own committed
parameters. The schematic column is the same row, worst of tt, ss_hot, ss_cold and ff_cold, from
`signoff sim signoff/jonra.toml sp` and `... noise` with `--schematic` at each of those corners on
the baseband card, on the leaf schematics with no wire load (blank where the row's bench was not
run so): the chain is centred on the extracted core, so the bare schematic runs high on gain and
on the step.

| row | limit | baseband card (jonra.toml) | RF card (jonra_rf.toml) | schematic |
|---|---|---|---|---|
| s21_hg: high-gain S21, least over the band | at least 13 dB | 14.20 dB ss_hot | 17.33 dB ss_hot | 17.18 dB |
| nf_hg: high-gain noise figure from .noise | at most 5 dB | 3.53 dB ss_hot | 3.68 dB ss_hot | 3.39 dB |
| s11_hg: high-gain S11 | at most -7 dB | -9.52 dB ss_cold | -8.27 dB ff_cold | -11.85 dB |
| s11_lg: low-gain S11 | at most -7 dB | -9.57 dB ss_cold | -10.47 dB ff_cold | -13.55 dB |
| gain_step: step at 4 GHz, untrimmed | 10 to 14 dB | 11.90 to 12.81 dB ss_hot, ff_cold_bcs | 12.07 to 13.07 dB ss_hot, ff_cold_bcs | 12.77 to 13.15 dB |
| s21_hg_mismatch: S21 at 4 GHz, 30 samples | at least 12 dB | 15.39 dB ss_hot | 17.37 dB ss_hot | |
| power_hg: supply power, high gain | at most 16 mW | 12.30 mW tt | 12.30 mW tt | |
| k_hg, k_lg: Rollett K, 0.1 to 20 GHz | above 1 | 2.73 (12.55 GHz), 3.06 ff_cold | 1.30 (6.5 GHz) ff_cold_bcs, 3.27 ff_cold | 2.08, 3.46 |
| delta_hg, delta_lg | below 1 | 0.758, 0.767 ff_cold | 0.756, 0.766 ff_cold | 0.757, 0.766 |
| function_tt: transient gain, -40 dBm at 4 GHz | at least 13 dB | 18.48 dB tt | 20.75 dB tt | |
| function: the same at every corner | at least 13 dB | 15.52 dB ss_hot | 17.58 dB ss_hot | |
| loop_pm_hg, loop_pm_lg: stage-2 loop | at least 45 deg | 79.6, 75.4 deg ff_cold_bcs | 67.0, 60.6 deg ff_cold_bcs | |
| idle_hg, idle_lg: output with no input, settled | at most 100 uV | 82.5 uV ff_cold_bcs (DC offset, see the datasheet) | 82.5 uV ff_cold_bcs (the same offset) | |
| model_s21_hg, model_s21_lg: model against transistors at 4 GHz | at most 1 dB | 0.082, 0.009 dB ss_cold, ss_hot | 0.120, 0.007 dB ss_cold, ss_hot | |
| step_3g1: step at 3.1 GHz | 10 to 14 dB | 10.80 to 11.72 dB ss_hot, ff_cold_bcs | 11.14 to 12.10 dB ss_hot, ff_cold_bcs | 11.64 to 12.02 dB |
| step_3g5: step at 3.5 GHz | 10 to 14 dB | 11.35 to 12.32 dB ss_hot, ff_cold_bcs | 11.59 to 12.62 dB ss_hot, ff_cold_bcs | 12.18 to 12.58 dB |
| step_4g5: step at 4.5 GHz | 10 to 14 dB | 12.04 to 13.06 dB ff_cold, ff_cold_bcs | 12.42 to 13.37 dB ff_cold, ff_cold_bcs | 13.29 to 13.77 dB |
| step_4g8: step at 4.8 GHz | 10 to 14 dB | 11.86 to 13.06 dB ss_hot, ff_cold_bcs | 12.50 to 13.51 dB ff_cold, ff_cold_bcs | 13.52 to 14.05 dB (missed at ss_cold) |
| step_4g_centred: step at 4 GHz, centred, at tt, ss_hot, ss_cold and ff_cold | 11 to 13 dB | 11.90 to 12.16 dB ss_hot, ss_cold | 12.07 to 12.30 dB ss_hot, ss_cold | 12.77 to 13.15 dB (missed at tt, ss_cold, ff_cold) |
| step_4g_mismatch: step at 4 GHz, 30 samples | 10 to 14 dB | 11.75 to 11.96 dB ss_hot | 11.87 to 12.20 dB ss_hot | |
| ripple_lg: low-gain ripple over the band less high gain's | at most 1.5 dB | 1.34 dB ff_cold_bcs | 1.41 dB ff_cold_bcs | 1.71 dB ff_cold (missed) |
| delay_step: high-gain less low-gain group delay at 3494.4, 3993.6, 4492.8 MHz | at most 50 ps | **75.5 ps ss_hot, missed at every corner (55.3 to 75.5 ps)** | 49.6 ps ss_hot | 55.4 ps ss_cold (missed at all four) |
| delay_flat_hg: high-gain group delay spread within a 499.2 MHz channel | at most 50 ps | 11.7 ps ss_cold | 11.1 ps ss_hot | 15.3 ps ss_cold |
| delay_flat_lg: the same in low gain | at most 50 ps | 8.0 ps ff_cold_bcs | 7.4 ps ff_cold_bcs | 7.0 ps ff_cold |
| p1db_lg (stretch): low-gain input P1dB | at least -20 dBm | -17.13 dBm tt | -18.72 dBm tt | |
| s22_hg (stretch): high-gain S22 | at most -10 dB | -11.97 dB tt | -13.98 dB tt | -16.99 dB tt |
| range_settle (stretch): output within 0.5 dB after a RANGE edge | at most 993.6 ns | 1.75 ns ss_cold | 1.5 ns ss_cold | |

The step is now flat across the band: 10.80 to 13.06 dB from 3.1 to 4.8 GHz over the five corners
on the baseband card, where the last revision's ran from 12.2 dB at 3.1 GHz to 18.3 dB at 4.8 GHz.
Low gain's ripple is 2.27 to 3.31 dB over the band against high gain's 1.46 to 2.32 dB, and its
group delay varies by 8.0 ps at most within a channel. What is not met: low gain is still faster
than high gain. On the baseband card high gain's group delay at the three channel centres is 204 to
229 ps and low gain's 146 to 161 ps, 55.3 to 75.5 ps apart (1.7 to 2.3 cm of range); on the RF card
in threes 40.0 to 49.6 ps, inside the 50 ps limit by 0.4 ps. The centred step row holds at the
specification's four corners; at ff_cold_bcs, where the cut is strongest, the RF card's step at
4 GHz is 13.07 dB, inside the locked 10 to 14 dB that gain_step holds there. The design failures,
doc/failures.md, give the tries. At the two corner crossings that CI does
not run (`make crossings`, doc/crossings.md) every locked row holds, but the step falls to 9.94 dB
at 3.1 GHz at ss, 125 C, res wcs (step_3g1 asks 10 dB) and to 10.82 and 10.85 dB at 4 GHz at the two
hot crossings (step_4g_centred asks 11 dB).

The idle rows are a DC offset, not a signal: the bench's VSS lead lifts the core's VSS by its DC
drop, and the 415 ohm output shunt carries that to RFOUT (53.9 to 82.5 uV over the corners). The
RF card's op bench starts from the operating point and runs 300 ns a range, where the baseband
card's runs 1 us from a supply ramp, because the RF card's transients run about four times slower.

The project's own rows, in the baseband card's runs, all extracted: the least real part of the
admittance into the core's rfin pin is 0.330 mS (ff_cold, above 0, signoff/jonra_core.toml); the
supply current at the sp operating point stays between 9.04 and 11.42 mA (ss_cold, ff_cold_bcs),
and is 10.25 mA at tt against the project's 10.52 mA; low gain's input 1 dB point is -19.56 dBm or
higher at every corner (ss_cold, 0.44 dB inside -20 dBm) and at least 8.96 dB above high gain's;
high-gain S21 with the RANGE pin open is 14.20 dB at ss_hot; the crossing rows give 14.17 dB of S21
at ff, 1.08 V, 125 C and a 10.82 dB step at ss, 125 C, res wcs. The core's area is 80,614 um2
against the project's 84,600 um2. `make wiring-loss` puts the drawn core's wiring at 2.91 dB of
high-gain S21 at ss_hot.

Seven planted faults are caught, each a slip a designer could make:

| fault | the slip | caught by, in this revision's runs |
|---|---|---|
| range_polarity | the second inverter's gates on RANGE instead of rangeb, in the schematic and the layout alike: the PMOS switches close in high gain | function_tt, 10.35 dB at tt (signoff/jonra.toml) |
| switch_width | Msw entered with one finger's width, 10 um over six fingers, in both alike | model_s21_lg, 1.38 dB at ss_hot and 1.26 dB at ss_cold (0.54 to 0.93 dB at the other corners) |
| ld_cut_rsil | Rld drawn in rsil instead of rppd, in both alike | step_4g_centred, 16.40 to 20.57 dB at its four corners |
| decap_undamped | the vss strap run down onto the decap bank, in both alike, bypassing the damping resistor | k_hg, under 1 at every corner (-0.95 at ss_cold, 0.09 at most) |
| layout_wire_overrun | g5's wire run on to M5's source, shorting g5 to s5 | LVS (signoff/jonra_core.toml) |
| rf_netlist_ng | the RF netlist writer leaves ng out of its instances | s21_hg on the RF card, -1.42 dB at ss_cold (signoff/jonra_rf.toml) |
| rf_netlist_width | the writer leaves each instance's width at one finger's | the writer's tests (signoff/jonra_rf.toml) |

Open items are listed in signoff/pending, which CI prints; the datasheet's *Open items* says where
each of this revision's misses stands. The low-gain compression analysis is in doc/compression.md.

## Use

You need ngspice 45, xschem, Magic, KLayout with its Python module (`PYTHON_EXE`), Icarus Verilog 13
for the model, the IHP SG13G2
kit under `PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for `make plots`), and `signoff`,
the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item is on the
pending list.

Run every bench at the typical corner:

    make sim

Run the tests, the measurement tests and the whole sign-off, as CI does:

    make test

Other targets: `make layout` (build/gds/jonra_core.gds from the Magic script), `make corners` (every
bench at each of the five sign-off corners, ff_cold_bcs among them since this revision),
`make crossings` (sp, noise and op at the three corner crossings, one of which, ff_cold_bcs, is now
also a sign-off corner), `make headroom` (Vds over saturation of every MOS at the slow corners),
`make plots` (the datasheet's curves, among them the band and group-delay plots, and the layout
plot), `make switch-loss` (high-gain loss to the out2 shunt's switch Msw, at ss_hot and ff_cold),
`make p1db-nodes` (each node's compression under the p1db bench's tone), `make model-params` (the
model's parameter files from the sp, noise and p1db benches at each of the five corners, for both
MOS cards; CI never runs it), `make wiring-loss` (the drawn core's wiring loss at ss_hot, net by
net), `make rf-netlist` (build/rf/jonra_core.spice, the extracted core on the kit's RF MOS card in
three-finger instances, which signoff/jonra_rf.toml simulates), `make netlistings` (the sp and noise
benches at tt, ss_hot, ss_cold and ff_cold under five netlistings of the kit's MOS cards),
`make model-test` (the model's self-checking Icarus bench, part of `make test`),
`make model-compression` and `make model-two-tone` (the model's compression curves and IIP3).

## Benches

Every bench is a plain ngspice deck in benches/ built on benches/fixture.spice (supply and ground
leads, IREF with 1 Mohm across it, RANGE through 1 kohm, the bench pad models). Every small-signal bench
prints the supply current at its operating point in each range it runs. Where ngspice does not
give a figure directly, the deck writes its vectors with `wrdata` (one scale column, a header of
vector names, complex vectors as two columns) and benches/measure.py reads them from the run folder.

| bench | analysis | figures | data files for measure.py |
|---|---|---|---|
| sp | .sp, 0.1 to 20 GHz in 50 MHz steps, both ranges, then 2995.2 to 4992 MHz in 7.8 MHz steps (499.2 MHz / 64, so that the centres and edges of the UWB channels at 3494.4, 3993.6 and 4492.8 MHz fall on the grid) | S21, S11, S22, K and the frequency of its least, delta, idd_ma, idd_lg_ma; the step at 3.1, 3.5, 4, 4.5 and 4.8 GHz (step_3g1_db, step_3g5_db, step_4g_db, step_4g5_db, step_4g8_db, and their least and most); each range's ripple over the band (ripple_hg_db, ripple_lg_db) and low gain's excess (ripple_excess_db); the group delay of each range at the three channel centres (gd_hg_3g5_ps and so on), high gain's less low gain's where widest (gd_diff_max_ps, gd_diff_signed_ps), and each range's spread within a channel (gd_var_hg_ps, gd_var_lg_ps); not gated: the blocker-band rejections reject_0g7_db, reject_1g7_db, reject_2g4_db, reject_5g1_db (the band's least high-gain S21 less the most in 0.70-0.96, 1.71-2.17, 2.40-2.4835 and 5.15-5.85 GHz) and the most S12 in each range with its frequency (s12_hg_max_db, s12_hg_max_ghz, s12_lg_max_db, s12_lg_max_ghz) | sp_hg.dat, sp_lg.dat, sp_hg_band.dat, sp_lg_band.dat: S_1_1, S_2_1, S_1_2, S_2_2 |
| noise | .noise, 3.1 to 4.8 GHz in 0.1 GHz steps, both ranges | nf_hg_max_db, nf_hg_4g_db, nf_lg_max_db, nf_lg_4g_db, idd_ma | noise_{hg,lg}.dat: inoise_spectrum |
| op | .tran, 1 us from a supply ramp, both ranges, read over the last 20 ns; on the RF card (signoff/jonra_rf.toml, benches/op_rf.spice) 300 ns a range from the operating point after a 10 mV, 1 ns supply step | power_hg_mw, idle_hg_uv, idle_lg_uv, idd_drift_pct, idd_drift_lg_pct | none |
| tran | .tran, -40 dBm 4 GHz tone from the operating point | gain_hg_db | tran_hg.dat: v(rfout) |
| loop | .ac from 1 kHz on jonra_core, Tian's probe between its pins fb and in2 | pm_hg_deg, pm_lg_deg, idd_ma, idd_lg_ma | loop_{hg,lg}_{v,i}.dat: v(loopx), i(vloop) |
| p1db | .tran, 4 GHz tone in 1 dB steps of 2 ns, from -55 dBm in high gain and -45 dBm in low gain | ip1db_hg_dbm, ip1db_lg_dbm | p1db_{hg,lg}.dat: v(rfout) |
| stage | .ac on jonra_core: admittance into its rfin pin without Lg; stage 2's input resistance at its in2 pin in both ranges, ld held at AC ground | ygate_re_min_ms, rin2_hg_ohm, rin2_lg_ohm, idd_ma | none |
| range_open | .sp with the RANGE pin open, then driven low | range_open_v and the sp figures | as sp |
| settle | .tran, -40 dBm 4 GHz tone while RANGE steps high to low at 5 ns and back at 45 ns (100 ps edges) | range_hg_lg_ns, range_lg_hg_ns, range_ns | settle.dat: v(rfout), v(range_src) |
| model | command (benches/model.py, `--card rf` on the RF card): .sp at 4 GHz on the extracted core through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, both ranges, and the committed model of the same card in Icarus with a -40 dBm 4 GHz tone | s21_hg_err_db, s21_lg_err_db, the four S21 figures, idd_ma, idd_lg_ma | model_sp_{hg,lg}.dat, written and read by the bench |

The noise figure takes the 50 ohm source resistor at 290 K, whatever the corner's temperature:
F = 1 + (inoise^2 - 4kTR) / (4k 290 R). The transient gain divides by the available power of a source
whose EMF is 2 sqrt(2 x 50 x P). A loop sweep must start at 10 kHz or lower and end below 0 dB; the
phase margin is the least over every 0 dB crossing, and 180 degrees only when the loop gain never
reaches 0 dB. The group delay is -dphi/domega of S21's unwrapped phase by central differences on
the fine sweep; a channel with fewer than 8 samples, a gap over 10 MHz, no sample at an edge, or a
phase step over 90 degrees between samples stops the measurement. Any missing file or vector,
unparsed line, NaN or short sweep stops measure.py with an error and no figure.

## Files

| path | contents |
|---|---|
| cells/ | leaf blocks as xschem schematics: jonra_bias, jonra_stage1, jonra_stage2, jonra_buffer |
| netlist/ | jonra_core (the leaves, decap), jonra_top (core and inductors), jonra_ind (inductor model) |
| layout/ | jonra_core.tcl, the Magic script that draws the core from the kit's device generators |
| model/ | jonra_rnm.sv, the real-number model; its tone, compression and two-tone harnesses and its self-checking bench; jonra_params_CORNER.svh (baseband card) and jonra_params_rf_CORNER.svh (RF card), one for each of the five sign-off corners, generated by `make model-params` |
| benches/ | ngspice benches, the bench fixture, measure.py for what ngspice does not measure, model.py (the model bench), crossings.toml (the sign-off configuration with the two crossing corners that it lacks added; the third, ff_cold_bcs, is a sign-off corner) and analysis.toml (benches outside CI: p1db_nodes) |
| signoff/ | the locked limits, the configurations of the whole LNA on the baseband MOS card (jonra.toml) and on the RF card (jonra_rf.toml), of the drawn core (jonra_core.toml), and the pending list |
| tests/ | tests of measure.py (group delay among them, on two pure delays in ngspice), of the model bench and of the RF netlist writer with their known-answer cases, the model's known-answer parameters, and the planted faults in tests/faults/: range_polarity, switch_width, ld_cut_rsil and decap_undamped (each in schematic and layout alike), layout_wire_overrun (a layout wire short), and rf_netlist_ng and rf_netlist_width (two slips of the RF netlist writer) |
| scripts/ | the RF netlist writer (rf_netlist.py), datasheet and layout plots, the model's parameter runs, the switch-loss, split-resistor, headroom, node-compression, wiring-loss and netlisting runs, and their shared rerun helpers |
| doc/ | datasheet with its curves (band.png and group_delay.png among them), design failures, design review, corner crossings, low-gain compression |

The project has no script of its own for the kit's LU.b rule (every N+ area outside a well lies
within 20 um of a substrate tie) or for its wide-line spacing rules. The sign-off's DRC runs the
kit's full deck, which holds both, and the project's rules forbid a second checker of what the
sign-off checks. The layout script draws a substrate-tie strip along the foot of every NMOS and
resistor group, so that no N+ area lies much more than one finger width (10 um) from a tie; the
wide-line spacings are not drawn to a rule of the script's own, and rest on the kit's deck, which
the drawn core passes with no error. signoff/pending keeps the matching row, lu_b_wide_spacing.
