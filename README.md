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
               Lg 1.8 nH      Ls 0.775 nH           Lm 1.0 nH              Ld 6.3 nH
RFIN --[Lg]--rfin|      ls|--[Ls]--VSSRF   lm_d|--[Lm]--|lm_s        ld|--[Ld]--VDD
            +----------------------------- jonra_core -------------------------------------+
 rfin --Cin--+-- M1 --lm_d       lm_s-- M2 --ld --Cc1-- in2 -- stage 2 --out2--Cc2-- follower --Cout-- RFOUT
             |    ^   source: ls        gate: vcas       Rf (out2 to fb), PMOS load; fb joined to in2 in jonra_top
             |    +--- Rfb + Cfb <--- ld (R-C feedback)  low-gain shunts on in2 and on out2: rsil - cap_cmim - NMOS switch
   jonra_bias: IREF -> mirrors -> M1 replica (cascode of M1 and M2 fingers) -> 10 kohm -> M1 gate; vcas, vg3 one resistor below vdd; vb2, vb3
   RANGE (weak pull-up: open = high gain) -> inverter -> both shunt switches; vdd-vss decap 13.5 pF + 32 pF damped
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
three-finger instances from `make rf-netlist`), which ends SIGNOFF OPEN with three rows missed and
listed in signoff/pending; and `signoff run signoff/jonra_core.toml` (DRC, LVS, extraction, area and
M1's gate conductance), which ends SIGNOFF PASS. The datasheet, doc/datasheet.md, gives every row
with its run and, in its section *Device models*, the five netlistings of the MOS cards. Worst is
the worst of the corners tt, ss_hot, ss_cold and ff_cold; the mismatch row is 30 fixed-seed samples
at ss_hot. Every figure of both card columns is extracted (a transistor bench on the extracted core),
except the model rows, which are the real-number model against it, each card with its own committed
parameters. The schematic column is the same row from `signoff sim signoff/jonra.toml ...
--schematic` on the baseband card, on the leaf schematics with no wire load: the chain is centred on
the extracted core, so the bare schematic runs high.

| row | limit | baseband card (jonra.toml) | RF card (jonra_rf.toml) | schematic |
|---|---|---|---|---|
| s21_hg: high-gain S21, least over the band | at least 13 dB | 14.4 dB ss_hot | 17.1 dB ss_hot | 17.8 dB |
| nf_hg: high-gain noise figure from .noise | at most 5 dB | 3.4 dB ss_hot | 3.9 dB ss_hot | 3.4 dB |
| s11_hg: high-gain S11 | at most -7 dB | -8.3 dB ff_cold | -6.4 dB ff_cold, missed | -8.3 dB |
| s11_lg: low-gain S11 | at most -7 dB | -10.4 dB ss_cold | -5.2 dB ss_cold, missed | -7.6 dB |
| gain_step: step at 4 GHz, untrimmed | 10 to 14 dB | 10.6 to 13.5 dB ff_cold, ss_cold | 10.2 to 12.8 dB ff_cold, ss_cold | 11.0 to 13.2 dB |
| s21_hg_mismatch: S21 at 4 GHz, 30 samples | at least 12 dB | 15.9 dB ss_hot | 17.8 dB ss_hot | |
| power_hg: supply power, high gain | at most 16 mW | 12.3 mW tt | 12.3 mW tt | |
| k_hg, k_lg: Rollett K, 0.1 to 20 GHz | above 1 | 1.29, 3.41 ff_cold | 0.59 (0.8 GHz), missed; 2.81 ff_cold | 1.05, 3.96 |
| delta_hg, delta_lg | below 1 | 0.787 ff_cold | 0.882, 0.756 ff_cold | |
| function_tt: transient gain, -40 dBm at 4 GHz | at least 13 dB | 18.5 dB tt | 20.8 dB tt | |
| function: the same at every corner | at least 13 dB | 15.9 dB ss_hot | 17.9 dB ss_hot | |
| loop_pm_hg, loop_pm_lg: stage-2 loop | at least 45 deg | 88.9, 84.7 deg tt, ff_cold | 63.6, 84.2 deg ff_cold | |
| idle_hg, idle_lg: output with no input, settled | at most 100 uV | 70.5 uV ff_cold (DC offset, see the datasheet) | 70.5 uV ff_cold (the same offset) | |
| model_s21_hg, model_s21_lg: model against transistors at 4 GHz | at most 1 dB | 0.06, 0.01 dB ss_cold, ss_hot | 0.10, 0.01 dB ss_cold, ss_hot | |
| p1db_lg (stretch): low-gain input P1dB | at least -20 dBm | -16.6 dBm tt | -19.1 dBm tt | |
| s22_hg (stretch): high-gain S22 | at most -10 dB | -10.1 dB tt | -13.0 dB tt | -14.8 dB |
| range_settle (stretch): output within 0.5 dB after a RANGE edge | at most 993.6 ns | 1.75 ns ss_hot | 1.5 ns ss_cold | |

On the RF card the input match and high-gain stability miss: the core as drawn leans on the gate
fringe that the baseband card gives each of M1's one-finger instances (the datasheet's *Device
models*). The RF card's op bench starts from the operating point and runs 300 ns a range, where the
baseband card's runs 1 us from a supply ramp, because the RF card's transients run about four times
slower.

The project's own rows, in the baseband card's runs, all extracted: the least real part of the admittance into
the core's rfin pin is 0.34 mS (ff_cold, above 0); the supply current at the sp operating point
stays between 9.1 and 11.3 mA, and is 10.23 mA at tt against the project's 10.53 mA; low gain's input
1 dB point is -17.5 dBm or higher at every corner and at least 7.2 dB above high gain's; high-gain
S21 with the RANGE pin open is 14.4 dB at ss_hot; the crossing rows give 14.6 dB of S21 at ff,
1.08 V, 125 C and a 13.1 dB step at ss, 125 C, res wcs. The core's area is 80,614 um2 against the
project's 84,600 um2. `make wiring-loss` puts the drawn core's wiring at 2.6 dB of high-gain S21 at
ss_hot. Five planted faults are caught: both RANGE switches on RANGE instead of its complement,
made alike in the schematic and the layout script, by function_tt; the in2 shunt's switch left at
its former width, in both alike, by model_s21_lg; a layout wire short by LVS; and two slips of the
RF netlist writer, ng left out of its instances (caught by s21_hg on the RF card, 0.24 dB at
ss_cold) and each instance's width left at one finger's (caught by the writer's tests). Open items
are listed in signoff/pending; the low-gain design is in doc/compression.md.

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
| sp | .sp, 0.1 to 20 GHz in 50 MHz steps, both ranges | S21, S11, S22, step, K and the frequency of its least, delta, idd_ma, idd_lg_ma | sp_hg.dat, sp_lg.dat: S_1_1, S_2_1, S_1_2, S_2_2 |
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
| tests/ | tests of measure.py, of the model bench and of the RF netlist writer with their known-answer cases, the model's known-answer parameters, and the planted faults (RANGE polarity and the in2 switch's width, each in schematic and layout, a layout wire short, and two slips of the RF netlist writer) |
| scripts/ | the RF netlist writer (rf_netlist.py), datasheet and layout plots, the model's parameter runs, the switch-loss, split-resistor, headroom, node-compression, wiring-loss and netlisting runs, and their shared rerun helpers |
| doc/ | datasheet with its curves, design failures, design review, corner crossings, low-gain compression |

The project has no script of its own for the kit's LU.b rule (every N+ area outside a well lies
within 20 um of a substrate tie) or for its wide-line spacing rules. The sign-off's DRC runs the
kit's full deck, which holds both, and the project's rules forbid a second checker of what the
sign-off checks. The layout script draws a substrate-tie strip along the foot of every NMOS and
resistor group, so that no N+ area lies much more than one finger width (10 um) from a tie; the
wide-line spacings are not drawn to a rule of the script's own, and rest on the kit's deck, which
the drawn core passes with no error. signoff/pending keeps the matching row, lu_b_wide_spacing.
