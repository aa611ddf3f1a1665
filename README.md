# JONRA

JONRA is a two-range wideband LNA hard macro for the 3.1 to 4.8 GHz UWB receiver of an automotive
keyless-access and industrial ranging chip, on IHP SG13G2 sg13_lv MOS, from 1.08 to 1.32 V and -40
to 125 C. A source-degenerated cascode, whose common-source device M1 and cascode M2 are joined
through the interstage inductor Lm, drives a resistive-feedback common-source second stage that the
RANGE pin switches between a high-gain and a low-gain load, and a source-follower buffer into 50 ohm.
A current-mirror bias fed from a 50 uA reference current sets every stage. The four inductors are
lumped models with a Q of 10 at 4 GHz, outside the core. Ls and the cascode gate's decoupling Ccas
return to their own ground pin, VSSRF, apart from the VSS that the output current returns through.

```
               off-core lumped inductors (Q = 10 at 4 GHz), in netlist/jonra_top.spice
               Lg 2.05 nH     Ls 0.775 nH           Lm 1.4 nH              Ld 6.3 nH
RFIN --[Lg]--rfin|      ls|--[Ls]--VSSRF   lm_d|--[Lm]--|lm_s        ld|--[Ld]--VDD
            +----------------------------- jonra_core -------------------------------------+
 rfin --Cin--+-- M1 --lm_d       lm_s-- M2 --ld --Cc1-- in2 -- stage 2 --out2--Cc2-- follower --Cout-- RFOUT
        vg1  |    ^   source: ls        gate: vcas       Rf (out2 to fb), PMOS load; fb joined to in2 in jonra_top
             |    +--- Rfb + Cfb <--- ld (R-C feedback)  low-gain shunts on in2 and on out2: rsil - cap_cmim - NMOS switch
             +--- Cex (97 fF) --- ls                     Ccas (1.35 pF) from vcas to vssrf, the core's pin joined to VSSRF
   jonra_bias: IREF -> mirrors -> M1 replica (cascode of M1 and M2 fingers) -> 10 kohm -> M1 gate; vcas, vg3 one resistor below vdd; vb2, vb3
   RANGE (weak pull-up: open = high gain) -> inverter -> both shunt switches; vdd-vss decap 45.5 pF, all through 4 ohm
```

The core is drawn in Magic by layout/jonra_core.tcl from the kit's device generators, 363 x 222 um,
in signal order with direct RF wires, and every bench simulates its extracted netlist (capacitance
only). A real-number SystemVerilog
model, model/jonra_rnm.sv, with one committed parameter file a corner, serves system simulation.

JONRA has no logic. It has no clocked or synthesised circuit, so it has no OpenROAD flow, no logic
bench and no logic fault. The RANGE inverter is two transistors inside the core.

## Results

From the sign-off runs of this revision: `signoff run signoff/jonra.toml` (the extracted core on the
kit's baseband MOS card, one instance a finger as Magic extracts it), which ends SIGNOFF PASS;
`signoff run signoff/jonra_rf.toml` (the same extracted core on the kit's RF MOS card, rfmode=1, in
three-finger instances from `make rf-netlist`), which ends SIGNOFF PASS; and
`signoff run signoff/jonra_core.toml` (DRC, LVS, extraction, area and M1's gate conductance), which
ends SIGNOFF PASS. The datasheet, doc/datasheet.md, gives every row with its run and, in its section
*Device models*, the five netlistings of the MOS cards. Worst is the worst of the corners tt,
ss_hot, ss_cold and ff_cold; the mismatch row is 30 fixed-seed samples at ss_hot. Every figure of
both card columns is extracted (a transistor bench on the extracted core), except the model rows,
which are the real-number model against it, each card with its own committed parameters. The
schematic column is the same row, worst of the four corners, from `signoff sim signoff/jonra.toml sp`
and `... noise` with `--schematic` at each corner on the baseband card, on the leaf schematics with
no wire load (blank where the row's bench was not run so): the chain is centred on the extracted
core, so the bare schematic runs high.

| row | limit | baseband card (jonra.toml) | RF card (jonra_rf.toml) | schematic |
|---|---|---|---|---|
| s21_hg: high-gain S21, least over the band | at least 13 dB | 14.3 dB ss_hot | 16.5 dB ss_hot | 17.3 dB |
| nf_hg: high-gain noise figure from .noise | at most 5 dB | 3.85 dB ss_hot | 4.13 dB ss_hot | 3.66 dB |
| s11_hg: high-gain S11 | at most -7 dB | -9.5 dB ff_cold | -8.1 dB ff_cold | -11.8 dB |
| s11_lg: low-gain S11 | at most -7 dB | -9.4 dB ss_cold | -9.6 dB ss_cold | -13.0 dB |
| gain_step: step at 4 GHz, untrimmed | 10 to 14 dB | 11.1 to 13.2 dB ff_cold, ss_cold | 11.0 to 12.0 dB ff_cold, ss_cold | 12.0 to 12.8 dB |
| s21_hg_mismatch: S21 at 4 GHz, 30 samples | at least 12 dB | 15.0 dB ss_hot | 17.0 dB ss_hot | |
| power_hg: supply power, high gain | at most 16 mW | 12.3 mW tt | 12.3 mW tt | |
| k_hg, k_lg: Rollett K, 0.1 to 20 GHz | above 1 | 2.29, 1.95 ff_cold | 1.25 (6.45 GHz), 3.35 ff_cold | 1.32, 1.94 |
| delta_hg, delta_lg | below 1 | 0.759 ff_cold | 0.757 ff_cold | 0.758 |
| function_tt: transient gain, -40 dBm at 4 GHz | at least 13 dB | 18.2 dB tt | 20.4 dB tt | |
| function: the same at every corner | at least 13 dB | 15.2 dB ss_hot | 17.2 dB ss_hot | |
| loop_pm_hg, loop_pm_lg: stage-2 loop | at least 45 deg | 87.5, 84.6 deg tt, ff_cold | 83.6, 84.0 deg ff_cold | |
| idle_hg, idle_lg: output with no input, settled | at most 100 uV | 70.5 uV ff_cold (DC offset, see the datasheet) | 70.5 uV ff_cold (the same offset) | |
| model_s21_hg, model_s21_lg: model against transistors at 4 GHz | at most 1 dB | 0.07, 0.01 dB ss_cold, ss_hot | 0.10, 0.01 dB ss_cold, ss_hot | |
| p1db_lg (stretch): low-gain input P1dB | at least -20 dBm | -17.5 dBm tt | -19.5 dBm tt | |
| s22_hg (stretch): high-gain S22 | at most -10 dB | -12.0 dB tt | -14.6 dB tt | -14.1 dB tt |
| range_settle (stretch): output within 0.5 dB after a RANGE edge | at most 993.6 ns | 1.75 ns ss_hot | 1.5 ns ss_cold | |

Every row is met on both cards, the RF card's included. The input match is set by Ls, Lg, M1's own
gate capacitance and Cex, a 97 fF capacitor from M1's gate to its source, so it no longer rests on
the gate fringe that the baseband card gives each of M1's one-finger instances; Ccas on VSSRF and
the whole decap behind its 4 ohm damping resistor hold high-gain K at 1.25 or more on every
netlisting of the datasheet's *Device models*. The noise figure paid for it: 3.85 dB at ss_hot on
the baseband card and 4.13 dB on the RF card, 1.15 and 0.87 dB inside the limit. The idle rows are
a DC offset, not a signal: the bench's VSS lead lifts the core's VSS by its DC drop, and the 415 ohm
output shunt carries that to RFOUT (54.1 to 70.5 uV over the corners). The RF card's op bench starts
from the operating point and runs 300 ns a range, where the baseband card's runs 1 us from a supply
ramp, because the RF card's transients run about four times slower.

The project's own rows, in the baseband card's runs, all extracted: the least real part of the
admittance into the core's rfin pin is 0.33 mS (ff_cold, above 0, signoff/jonra_core.toml); the
supply current at the sp operating point stays between 9.05 and 11.27 mA, and is 10.22 mA at tt
against the project's 10.53 mA; low gain's input 1 dB point is -18.5 dBm or higher at every corner
and at least 7.1 dB above high gain's; high-gain S21 with the RANGE pin open is 14.3 dB at ss_hot;
the crossing rows give 14.2 dB of S21 at ff, 1.08 V, 125 C and a 12.7 dB step at ss, 125 C, res
wcs. The core's area is 80,614 um2 against the project's 84,600 um2. `make wiring-loss` puts the
drawn core's wiring at 2.83 dB of high-gain S21 at ss_hot. Six planted faults are caught: both
RANGE switches on RANGE instead of its complement, made alike in the schematic and the layout
script, by function_tt (6.1 dB at tt); the in2 shunt's switch left at its former width, in both
alike, by model_s21_lg (1.4 to 3.0 dB over the corners); the vss strap run down onto the decap bank,
in both alike, so that the damping resistor is bypassed, by k_hg (K negative near 0.7 GHz at every
corner, -1.03 at ss_cold); a layout wire short by LVS; and two slips of the RF netlist writer, ng
left out of its instances (caught by s21_hg on the RF card, -0.59 dB at ss_cold) and each instance's
width left at one finger's (caught by the writer's tests). Open items are listed in
signoff/pending; the low-gain design is in doc/compression.md.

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
bench at every corner), `make crossings` (sp, noise and op at the three corner crossings),
`make headroom` (Vds over saturation of every MOS at the slow corners), `make plots` (the
datasheet's curves and the layout plot), `make switch-loss` (high-gain loss to the low-gain switch,
at ss_hot and ff_cold), `make p1db-nodes` (each node's compression under the p1db bench's tone),
`make model-params` (the model's parameter files from the sp, noise and p1db benches at each corner,
for both MOS cards; CI never runs it), `make wiring-loss` (the drawn core's wiring loss at ss_hot,
net by net), `make rf-netlist` (build/rf/jonra_core.spice, the extracted core on the kit's RF MOS
card in three-finger instances, which signoff/jonra_rf.toml simulates), `make netlistings` (the sp
and noise benches at the four corners under five netlistings of the kit's MOS cards),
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
| sp | .sp, 0.1 to 20 GHz in 50 MHz steps, both ranges | S21, S11, S22, step, K and the frequency of its least, delta, idd_ma, idd_lg_ma; not gated: the blocker-band rejections reject_0g7_db, reject_1g7_db, reject_2g4_db, reject_5g1_db (the band's least high-gain S21 less the most in 0.70-0.96, 1.71-2.17, 2.40-2.4835 and 5.15-5.85 GHz) and the most S12 in each range with its frequency (s12_hg_max_db, s12_hg_max_ghz, s12_lg_max_db, s12_lg_max_ghz) | sp_hg.dat, sp_lg.dat: S_1_1, S_2_1, S_1_2, S_2_2 |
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
reaches 0 dB. Any missing file or vector, unparsed line, NaN or short sweep stops measure.py with
an error and no figure.

## Files

| path | contents |
|---|---|
| cells/ | leaf blocks as xschem schematics: jonra_bias, jonra_stage1, jonra_stage2, jonra_buffer |
| netlist/ | jonra_core (the leaves, decap), jonra_top (core and inductors), jonra_ind (inductor model) |
| layout/ | jonra_core.tcl, the Magic script that draws the core from the kit's device generators |
| model/ | jonra_rnm.sv, the real-number model; its tone, compression and two-tone harnesses and its self-checking bench; jonra_params_CORNER.svh (baseband card) and jonra_params_rf_CORNER.svh (RF card), generated by `make model-params` |
| benches/ | ngspice benches, the bench fixture, measure.py for what ngspice does not measure, model.py (the model bench), crossings.toml (the sign-off configuration with the three crossing corners added) and analysis.toml (benches outside CI: p1db_nodes) |
| signoff/ | the locked limits, the configurations of the whole LNA on the baseband MOS card (jonra.toml) and on the RF card (jonra_rf.toml), of the drawn core (jonra_core.toml), and the pending list |
| tests/ | tests of measure.py, of the model bench and of the RF netlist writer with their known-answer cases, the model's known-answer parameters, and the planted faults (RANGE polarity, the in2 switch's width and the decap's damping resistor bypassed, each in schematic and layout, a layout wire short, and two slips of the RF netlist writer) |
| scripts/ | the RF netlist writer (rf_netlist.py), datasheet and layout plots, the model's parameter runs, the switch-loss, split-resistor, headroom, node-compression, wiring-loss and netlisting runs, and their shared rerun helpers |
| doc/ | datasheet with its curves, design failures, design review, corner crossings, low-gain compression |

The project has no script of its own for the kit's LU.b rule (every N+ area outside a well lies
within 20 um of a substrate tie) or for its wide-line spacing rules. The sign-off's DRC runs the
kit's full deck, which holds both, and the project's rules forbid a second checker of what the
sign-off checks. The layout script draws a substrate-tie strip along the foot of every NMOS and
resistor group, so that no N+ area lies much more than one finger width (10 um) from a tie; the
wide-line spacings are not drawn to a rule of the script's own, and rest on the kit's deck, which
the drawn core passes with no error. signoff/pending keeps the matching row, lu_b_wide_spacing.
