# JONRA datasheet

JONRA is a two-range wideband low-noise amplifier for the 3.1 to 4.8 GHz UWB band, a hard macro on
the sg13_lv MOS devices of IHP SG13G2, supplied from 1.08 to 1.32 V over -40 to 125 C. A
source-degenerated cascode, whose common-source device and cascode are joined through an interstage
inductor, drives a resistive-feedback second stage and a source-follower output buffer into 50 ohm.
The static RANGE pin selects high gain for sensitivity or low gain, about 12 dB lower across the
whole band, for strong nearby transmitters. The four inductors are off-core lumped parts with a Q of
10 at 4 GHz.

JONRA has no logic. It has no clocked or synthesised circuit, so it has no OpenROAD flow, no logic
bench and no logic fault. The two RANGE inverters are four transistors inside the core.

## Views

| view | where | made by |
|---|---|---|
| schematics of the four leaf blocks | cells/*.sch (xschem) | by hand |
| SPICE netlists | build/netlist/ (simulation), build/lvs/ (LVS); netlist/jonra_core.spice and jonra_top.spice above them | `make netlist` from the schematics |
| layout of the core | build/gds/jonra_core.gds | `make layout`, from the Magic script layout/jonra_core.tcl |
| extracted netlist, capacitance only | build/extracted/jonra_core.spice | `signoff extract signoff/jonra.toml jonra_core` |
| extracted netlist on the RF MOS card, fingers in threes | build/rf/jonra_core.spice | `make rf-netlist` |
| real-number model | model/jonra_rnm.sv with one parameter file a corner for each MOS card | parameters by `make model-params` |
| datasheet, curves | doc/ | curves by `make plots` |

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked on chip; connect through the gate inductor Lg |
| RFOUT | output | RF output, 50 ohm, DC-blocked from the follower on chip; a 415 ohm shunt ties it to VSS at DC |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | core ground; its lead inductance is a condition of stability (*Operating conditions*) |
| VSSRF | ground | RF ground of stage 1: the return of the degeneration inductor Ls and of the cascode gate's decoupling Ccas; give it its own ground connection, apart from VSS, and join the core's vssrf pin to it; its lead inductance is a condition of stability (*Operating conditions*) |
| IREF | input | 50 uA reference current into the pin; the gain rests on it (*Operating conditions*) |
| RANGE | input | 1.2 V CMOS level: high or open selects high gain, low selects low gain |

The drawn core has thirteen pins on its edge: vdd, vss, vssrf, iref, range, rfin, ls, lm_d, lm_s,
ld, in2, fb and rfout. rfin and iref leave on the left edge, every other pin on the top edge, over
the devices it serves; vssrf sits beside ls. You place the four inductors between them: Lg from RFIN
to rfin (2.05 nH), Ls from ls to VSSRF (0.775 nH), Lm from lm_d to lm_s (1.4 nH) and Ld from ld to
VDD (6.3 nH). You must join the core's vssrf pin to VSSRF, the ground that Ls returns to, and give
VSSRF its own ground connection: the buffer's output current returns through VSS, and on a ground
shared with it the cascode gate's decoupling feeds RFOUT's signal back into stage 1. With Ccas on
VSS, high-gain K fell below 1 near 6.5 GHz on the RF card before the stabilising revision; in that
revision, a rerun of the sign-off's extracted sp runs with Ccas's line moved to VSS gave high-gain
S21 of 12.84 dB at ss_hot on the baseband card and K_HG of 1.017 on the RF card at ff_cold (*Design
failures*, section *Stable and matched on every netlisting*). You must also join fb to in2 beside
the core, which closes stage 2's feedback loop. The two are separate pins only so that the loop can
be opened for a stability test. netlist/jonra_top.spice shows both connections.

## Modes

| RANGE | mode | gain at 4 GHz, tt | what changes |
|---|---|---|---|
| high, or open | high gain | 18.57 dB | the three low-gain switches are open |
| low | low gain | 6.55 dB | Mld puts Rld (110 ohm rppd) from ld to vdd, a cut at stage 1's output ahead of stage 2's input device M3; Msw puts stage 2's rsil shunt load (Rsh, 85 ohm; Csh1, 0.34 pF) on out2; Mby puts Rby (0.9 kohm) across part of Rfb, which holds the low-gain match |

The gains are S21 at 4 GHz at tt on the baseband card (sp bench, extracted core, the sign-off run
of signoff/jonra.toml); the RF card gives 20.85 and 8.55 dB (the sign-off run of
signoff/jonra_rf.toml).

RANGE is a static control. A weak long-channel pull-up holds an open pin high, so an unconnected pin
gives high gain (high-gain S21 with the pin open is 14.20 dB least over the band at ss_hot, the same
as a driven pin, range_open bench, extracted, baseband card). An inverter makes rangeb, which drives
Msw, an NMOS with its source at vss; a second inverter makes rangeq from rangeb, which drives Mld and
Mby, PMOS devices with their sources at vdd and at ld, so every switch has the full supply on its
gate. The cut at ld carries DC in low gain: in an operating-point run of the schematic at tt (the
schematic sp run's folder rerun as an operating point; capacitance-only extraction does not move
DC), Mld carries 0.39 mA from vdd into ld, a share of M2's current that Ld carries in high gain, ld
rises 6 mV (1.131 to 1.138 V), and the supply current moves 1.5 uA (10.253 to 10.255 mA). The
output envelope comes within 0.5 dB of its final value at most 1.75 ns after a RANGE edge (row
range_settle below, settle bench, extracted).

The gain step is untrimmed and flat across the band. These are the sp bench's step figures at each
corner, extracted core, in the sign-off runs (rows step_3g1, step_3g5, gain_step and
step_4g_centred, step_4g5, step_4g8):

| card | corner | 3.1 GHz | 3.5 GHz | 4.0 GHz | 4.5 GHz | 4.8 GHz |
|---|---|---|---|---|---|---|
| baseband | tt | 11.12 dB | 11.60 dB | 12.02 dB | 12.20 dB | 12.11 dB |
| baseband | ss_hot | 10.80 dB | 11.35 dB | 11.90 dB | 12.08 dB | 11.86 dB |
| baseband | ss_cold | 10.98 dB | 11.57 dB | 12.16 dB | 12.44 dB | 12.31 dB |
| baseband | ff_cold | 11.03 dB | 11.53 dB | 11.90 dB | 12.04 dB | 11.98 dB |
| baseband | ff_cold_bcs | 11.72 dB | 12.32 dB | 12.81 dB | 13.06 dB | 13.06 dB |
| RF | tt | 11.50 dB | 11.91 dB | 12.30 dB | 12.57 dB | 12.70 dB |
| RF | ss_hot | 11.14 dB | 11.59 dB | 12.07 dB | 12.47 dB | 12.64 dB |
| RF | ss_cold | 11.33 dB | 11.80 dB | 12.30 dB | 12.73 dB | 12.95 dB |
| RF | ff_cold | 11.42 dB | 11.86 dB | 12.22 dB | 12.42 dB | 12.50 dB |
| RF | ff_cold_bcs | 12.10 dB | 12.62 dB | 13.07 dB | 13.37 dB | 13.51 dB |

Every figure lies within 10 to 14 dB. The step at 4 GHz lies within the centred 11 to 13 dB at every
corner on the baseband card (11.90 to 12.81 dB). On the RF card it is 12.07 to 12.30 dB at the
specification's four corners, where the centred row step_4g_centred holds it, and 13.07 dB at
ff_cold_bcs, inside the locked 10 to 14 dB of gain_step. The last revision's step ran from 12.2 dB at
3.1 GHz to 18.3 dB at 4.8 GHz on the baseband card.

A ranging receiver reads group delay as distance (about 33 ps a centimetre), so the sp bench also
reads each range's ripple over 3.1 to 4.8 GHz and its group delay on a 7.8 MHz grid in the three UWB
channels centred at 3494.4, 3993.6 and 4492.8 MHz (499.2 MHz wide). Sign-off runs, extracted core:

| card | corner | ripple, high / low gain | group delay at 3494.4 / 3993.6 / 4492.8 MHz, high gain | the same, low gain | high less low, widest | spread within a channel, high / low |
|---|---|---|---|---|---|---|
| baseband | tt | 1.87 / 2.86 dB | 206 / 208 / 211 ps | 158 / 154 / 149 ps | 62.0 ps | 3.3 / 5.7 ps |
| baseband | ss_hot | 1.46 / 2.27 dB | 209 / 219 / 229 ps | 161 / 158 / 153 ps | 75.5 ps | 11.5 / 5.8 ps |
| baseband | ss_cold | 1.46 / 2.63 dB | 208 / 217 / 229 ps | 161 / 159 / 156 ps | 72.9 ps | 11.7 / 4.7 ps |
| baseband | ff_cold | 2.32 / 3.26 dB | 209 / 205 / 204 ps | 160 / 154 / 149 ps | 55.3 ps | 5.1 / 7.1 ps |
| baseband | ff_cold_bcs | 1.97 / 3.31 dB | 209 / 205 / 205 ps | 158 / 152 / 146 ps | 59.4 ps | 5.2 / 8.0 ps |
| RF | tt | 0.74 / 1.94 dB | 175 / 173 / 175 ps | 137 / 135 / 134 ps | 40.9 ps | 3.9 / 4.5 ps |
| RF | ss_hot | 0.38 / 1.26 dB | 176 / 179 / 188 ps | 139 / 138 / 138 ps | 49.6 ps | 11.1 / 3.0 ps |
| RF | ss_cold | 0.17 / 1.59 dB | 174 / 176 / 183 ps | 138 / 137 / 139 ps | 44.7 ps | 10.2 / 2.6 ps |
| RF | ff_cold | 1.32 / 2.40 dB | 179 / 174 / 172 ps | 139 / 135 / 134 ps | 40.0 ps | 6.0 / 6.1 ps |
| RF | ff_cold_bcs | 1.15 / 2.56 dB | 178 / 173 / 170 ps | 137 / 132 / 130 ps | 41.1 ps | 7.6 / 7.4 ps |

Low gain's ripple exceeds high gain's by at most 1.34 dB on the baseband card and 1.41 dB on the RF
card (row ripple_lg, at most 1.5 dB), and neither range's delay varies by more than 12 ps within a
channel (rows delay_flat_hg and delay_flat_lg). Low gain is faster than high gain: on the baseband
card the two delays differ by 55.3 to 75.5 ps at the channel centres, over the 50 ps of row
delay_step at every corner (missed; 1.7 to 2.3 cm of range), widest in the third channel and most at
the slow corners, where high gain's delay rises across the band while low gain's, with Ld's tank
de-Q'd by the cut, falls. On the RF card in threes they differ by 40.0 to 49.6 ps, inside
the limit. A receiver that ranges in both modes has to calibrate the difference for the mode in use.
doc/group_delay.png plots both.

Low gain is the range for strong nearby transmitters, and it compresses later than high gain: the
input 1 dB point is -19.56 dBm or higher in low gain at every corner, at least 8.96 dB above high
gain's (rows p1db_lg_corners and p1db_lg_over_hg, p1db bench, extracted core, baseband card; the
low gain's least, at ss_cold, is 0.44 dB inside -20 dBm). On the RF card low gain's 1 dB point is
-21.01 dBm at ss_cold; those two rows are rows of signoff/jonra.toml only (*Figures at 4 GHz by
corner*).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| reference current | 50 uA into IREF. Every figure in this datasheet is at 50 uA. The gain falls with the reference current, and at ss_hot a reference well under 50 uA misses the specification's 13 dB of high-gain S21. |
| source and load | 50 ohm, each behind the bench pad model (60 fF in series with 15 ohm to ground) |
| supply and ground leads | at most VDD 1 nH and 0.3 ohm, VSS and VSSRF 0.2 nH and 0.1 ohm each, the benches' leads. The stability and match rows are met with these leads. More inductance on VSS or VSSRF makes K fall below 1 and, on the baseband card, S11 rise over -7 dB; on the RF card K falls below 1 with little more than these. |

The sign-off corners: tt (1.2 V, 27 C); ss_hot (ss, 1.08 V, 125 C); ss_cold (ss, 1.08 V, -40 C);
ff_cold (ff, 1.32 V, -40 C); and, since this revision, ff_cold_bcs (ff, 1.32 V, -40 C, with res, cap
and hbt at bcs), the usual fast pairing, where the low-gain cut in rppd and rsil is strongest against
the fastest switches. The first four pair the passive corners against the transistors where that is
worse for this circuit, as the specification sets them; ff_cold_bcs is a project corner of
signoff/jonra.toml, signoff/jonra_rf.toml and signoff/jonra_core.toml, and every row runs there.

## Performance

Every row of the specification and of the project, at the operating conditions above, with its
worst figure over the five sign-off corners and its source, on both of the kit's MOS cards. Source
"extracted" means the transistor benches on the extracted core (capacitance only), and "model" the
real-number model against them.
The baseband column comes from the sign-off run of this revision, `signoff run signoff/jonra.toml`,
on Magic's extracted netlist as it is (the baseband card, one instance a finger); the RF column from
`signoff run signoff/jonra_rf.toml`, on the same netlist with its fingers in three-finger instances
on the RF card (*Device models* below). Each runs the bench named. The mismatch rows are 30
fixed-seed samples at ss_hot. The last column gives the same row on the bare schematic, worst of tt,
ss_hot, ss_cold and ff_cold (`signoff sim signoff/jonra.toml sp --corner X --schematic` and the same
for noise at each of those corners, the leaf schematics with no wire load, baseband card), so that
you can read the cost of the drawn core's wiring; it is blank where the row's bench was not run on
the schematic. The chain is centred on the extracted core, so the bare schematic runs high on gain
(17.18 dB of least high-gain S21 against 14.20 dB drawn) and on the step, and on it step_4g8,
step_4g_centred, ripple_lg and delay_step miss: the schematic alone is not the product. The
project's own rows run in the baseband configuration only.

| row | limit | baseband card, worst | RF card, worst | source, run | bare schematic |
|---|---|---|---|---|---|
| s21_hg: high-gain S21, least over the band | at least 13 dB | 14.20 dB ss_hot | 17.33 dB ss_hot | extracted, sp | 17.18 dB |
| nf_hg: high-gain noise figure, most over the band | at most 5 dB | 3.53 dB ss_hot | 3.68 dB ss_hot | extracted, noise | 3.39 dB |
| s11_hg: high-gain S11, most over the band | at most -7 dB | -9.52 dB ss_cold | -8.27 dB ff_cold | extracted, sp | -11.85 dB |
| s11_lg: low-gain S11, most over the band | at most -7 dB | -9.57 dB ss_cold | -10.47 dB ff_cold | extracted, sp | -13.55 dB |
| gain_step: step at 4 GHz, untrimmed | 10 to 14 dB | 11.90 to 12.81 dB ss_hot, ff_cold_bcs | 12.07 to 13.07 dB ss_hot, ff_cold_bcs | extracted, sp | 12.77 to 13.15 dB |
| s21_hg_mismatch: S21 at 4 GHz, 30 samples | at least 12 dB | 15.39 dB ss_hot | 17.37 dB ss_hot | extracted, sp | |
| power_hg: supply power, high gain, settled | at most 16 mW (tt) | 12.30 mW tt | 12.30 mW tt | extracted, op | |
| k_hg, k_lg: Rollett K, 0.1 to 20 GHz | above 1 | 2.729 at 12.55 GHz, 3.061 ff_cold | 1.299 at 6.5 GHz ff_cold_bcs, 3.274 ff_cold | extracted, sp | 2.081, 3.461 |
| delta_hg, delta_lg: abs(delta), 0.1 to 20 GHz | below 1 | 0.758, 0.767 ff_cold | 0.756, 0.766 ff_cold | extracted, sp | 0.757, 0.766 |
| function_tt: transient gain, -40 dBm at 4 GHz | at least 13 dB (tt) | 18.48 dB tt | 20.75 dB tt | extracted, tran | |
| function: the same at every corner | at least 13 dB | 15.52 dB ss_hot | 17.58 dB ss_hot | extracted, tran | |
| loop_pm_hg, loop_pm_lg: stage-2 loop phase margin | at least 45 deg | 79.6, 75.4 deg ff_cold_bcs | 67.0, 60.6 deg ff_cold_bcs | extracted, loop | |
| idle_hg, idle_lg: RFOUT RMS with no input, settled | at most 100 uV | 82.5 uV ff_cold_bcs | 82.5 uV ff_cold_bcs | extracted, op | |
| model_s21_hg: model against transistors, 4 GHz | at most 1 dB | 0.082 dB ss_cold | 0.120 dB ss_cold | model, model | |
| model_s21_lg: the same in low gain | at most 1 dB | 0.009 dB ss_hot | 0.007 dB ss_hot | model, model | |
| p1db_lg (stretch, tt): low-gain input 1 dB point | at least -20 dBm | -17.13 dBm tt | -18.72 dBm tt | extracted, p1db | |
| s22_hg (stretch, tt): high-gain S22, most over the band | at most -10 dB | -11.97 dB tt | -13.98 dB tt | extracted, sp | -16.99 dB (tt) |
| range_settle (stretch): output within 0.5 dB after a RANGE edge | at most 993.6 ns | 1.75 ns ss_cold | 1.5 ns ss_cold | extracted, settle | |
| step_3g1 (project): step at 3.1 GHz | 10 to 14 dB | 10.80 to 11.72 dB ss_hot, ff_cold_bcs | 11.14 to 12.10 dB ss_hot, ff_cold_bcs | extracted, sp | 11.64 to 12.02 dB |
| step_3g5 (project): step at 3.5 GHz | 10 to 14 dB | 11.35 to 12.32 dB ss_hot, ff_cold_bcs | 11.59 to 12.62 dB ss_hot, ff_cold_bcs | extracted, sp | 12.18 to 12.58 dB |
| step_4g5 (project): step at 4.5 GHz | 10 to 14 dB | 12.04 to 13.06 dB ff_cold, ff_cold_bcs | 12.42 to 13.37 dB ff_cold, ff_cold_bcs | extracted, sp | 13.29 to 13.77 dB |
| step_4g8 (project): step at 4.8 GHz | 10 to 14 dB | 11.86 to 13.06 dB ss_hot, ff_cold_bcs | 12.50 to 13.51 dB ff_cold, ff_cold_bcs | extracted, sp | 13.52 to 14.05 dB, missed at ss_cold |
| step_4g_centred (project): step at 4 GHz, centred, at tt, ss_hot, ss_cold, ff_cold | 11 to 13 dB | 11.90 to 12.16 dB ss_hot, ss_cold | 12.07 to 12.30 dB ss_hot, ss_cold | extracted, sp | 12.77 to 13.15 dB, missed at tt, ss_cold, ff_cold |
| step_4g_mismatch (project): step at 4 GHz, 30 samples | 10 to 14 dB | 11.75 to 11.96 dB ss_hot | 11.87 to 12.20 dB ss_hot | extracted, sp | |
| ripple_lg (project): low-gain ripple less high-gain ripple | at most 1.5 dB | 1.34 dB ff_cold_bcs | 1.41 dB ff_cold_bcs | extracted, sp | 1.71 dB ff_cold, missed at tt and ff_cold |
| delay_step (project): high-gain less low-gain group delay at the channel centres | at most 50 ps | **75.5 ps ss_hot; missed at every corner, 55.3 to 75.5 ps** | 49.6 ps ss_hot | extracted, sp | 55.4 ps ss_cold, missed at all four |
| delay_flat_hg (project): high-gain group delay spread within a channel | at most 50 ps | 11.7 ps ss_cold | 11.1 ps ss_hot | extracted, sp | 15.3 ps ss_cold |
| delay_flat_lg (project): the same in low gain | at most 50 ps | 8.0 ps ff_cold_bcs | 7.4 ps ff_cold_bcs | extracted, sp | 7.0 ps ff_cold |
| supply_current (project): at the sp operating point | 7 to 13 mA | 9.04 to 11.42 mA ss_cold, ff_cold_bcs | | extracted, sp | 9.04 to 11.33 mA |
| supply_current_tt (project) | at most 10.52 mA (tt) | 10.25 mA tt | | extracted, sp | 10.25 mA |
| p1db_lg_corners (project): low-gain input 1 dB point | at least -20 dBm | -19.56 dBm ss_cold | | extracted, p1db | |
| p1db_lg_over_hg (project): low gain's 1 dB point less high gain's | at least 6 dB | 8.96 dB ff_cold | | extracted, p1db | |
| range_open (project): high-gain S21, RANGE pin open | at least 13 dB | 14.20 dB ss_hot | | extracted, range_open | |
| s21_hg_ff_low_hot (project): S21 at ff, 1.08 V, 125 C | at least 13 dB | 14.17 dB, ff_cold at 1.08 V, 125 C | | extracted, sp | 17.64 dB |
| gain_step_ss_hot_wcs (project): step at ss, 125 C, res wcs | 10 to 14 dB | 10.82 dB, ss_cold at 125 C | | extracted, sp | 11.75 dB |
| gate_conductance (project): conductance into rfin, least, 0.1 to 20 GHz | above 0 | 0.330 mS ff_cold | | extracted, stage (`signoff run signoff/jonra_core.toml`) | |
| area (project): the core's area | at most 84,600 um2 | 80,614 um2 | | layout, `signoff run signoff/jonra_core.toml` | |

One row is missed: delay_step on the baseband card (55.3 to 75.5 ps against 50 ps at every corner;
*Modes*), which stands in signoff/pending, so signoff/jonra.toml ends SIGNOFF OPEN; the RF card's run
ends SIGNOFF PASS. Every other row holds on both cards, every stretch row among them. The tries
behind the miss are in *Design failures*, section *The fourth pass*.

The least margins of the rows that hold are delay_step on the RF card, 49.6 ps at ss_hot (0.4 ps);
ripple_lg, 1.41 dB on the RF card and 1.34 dB on the baseband card at ff_cold_bcs (0.09 and
0.16 dB); p1db_lg_corners, -19.56 dBm at ss_cold (0.44 dB); step_4g8 on the RF card, 13.51 dB at
ff_cold_bcs (0.49 dB); step_3g1 on the baseband card, 10.80 dB at ss_hot (0.80 dB); and
gain_step_ss_hot_wcs, 10.82 dB (0.82 dB). Least high-gain S21 is 14.20 dB at ss_hot on the baseband
card, 1.20 dB inside its limit. The noise figure's margin grew with this revision: 3.53 dB at ss_hot
on the baseband card and 3.68 dB on the RF card, 1.47 and 1.32 dB inside the 5 dB limit, against
3.85 and 4.13 dB in the last revision. High-gain S22 at tt is -11.97 dB on the baseband card,
1.97 dB inside the stretch row.

The RF card's low-gain 1 dB point is -18.72 dBm at tt, 1.28 dB inside the stretch row. At ss_cold it
is -21.01 dBm, outside the project row p1db_lg_corners, which the RF configuration does not run (the
model's parameter runs on the RF card, `make model-params`, *Figures at 4 GHz by corner* below).

The noise figure comes from ngspice's `.noise` analysis, with the 50 ohm source taken at 290 K
whatever the corner's temperature. M1's gate resistance is in no extracted netlist: the baseband
transistor model carries none and capacitance-only extraction adds none. M1's 42 fingers of 10 um are
contacted at both ends in the layout, which puts the distributed poly resistance near 0.5 ohm and
costs an estimated 0.1 dB of noise figure or less on top of the figures above. The kit's RF card
carries its own gate resistance; see *Device models* below.

The idle rows read the RMS of RFOUT over the last 20 ns of a 1 us run from a supply ramp, with no
input, on the baseband card, and over the last 20 ns of 300 ns from the operating point on the RF
card. The supply current has settled by then (it moves 0.003 % or less between the last two 20 ns
windows at every corner of both cards' runs), and what remains at RFOUT is DC, not oscillation.
The 415 ohm output shunt ties RFOUT to the core's VSS, and the bench's VSS lead (0.1 ohm) carries
the supply current less stage 1's, which returns through VSSRF, so VSS sits above the bench's
ground by that lead's drop; the shunt and the 50 ohm load divide the drop to the rows' 53.9 to
82.5 uV over the corners, most at ff_cold_bcs, where the current is highest.

The gain step is untrimmed: the figures above are the drawn core's, and no trim code or fuse sets
it.

The core's area is 80,614 um2 (363 x 222 um), the sign-off's area figure for jonra_core. The core
passes the kit's full DRC deck with no error and matches its schematic in LVS (92 devices and 13
ports). Of the three sign-off configurations, signoff/jonra_core.toml ends SIGNOFF PASS, and
signoff/jonra.toml ends SIGNOFF OPEN on the one row above and signoff/jonra_rf.toml ends SIGNOFF PASS.

### Blocker rejection and reverse isolation

The sp bench also prints, in each sign-off run, how much less high-gain gain four blocker bands get
than the UWB band: each band's figure is the band's least high-gain S21 over 3.1 to 4.8 GHz less
the most high-gain S21 in the blocker band, so a positive figure means less gain in the blocker
band. It prints the most S12 over 0.1 to 20 GHz in each range too, with its frequency. No row gates
these figures. They are from the sign-off's extracted sp runs of this revision at each corner, on
both cards:

| configuration | corner | reject 0.70-0.96 GHz | reject 1.71-2.17 GHz | reject 2.40-2.4835 GHz | reject 5.15-5.85 GHz | S12 high gain, most (GHz) | S12 low gain, most (GHz) |
|---|---|---|---|---|---|---|---|
| baseband card | tt | +3.77 dB | -1.38 dB | -1.64 dB | +1.25 dB | -9.6 dB (11.4) | -8.8 dB (11.4) |
| baseband card | ss_hot | +4.44 dB | -0.28 dB | -0.65 dB | +1.48 dB | -10.2 dB (11.0) | -9.6 dB (11.0) |
| baseband card | ss_cold | +3.64 dB | -0.51 dB | -0.83 dB | +1.46 dB | -9.5 dB (11.15) | -8.7 dB (11.15) |
| baseband card | ff_cold | +4.19 dB | -1.71 dB | -2.06 dB | +1.19 dB | -9.2 dB (11.7) | -8.1 dB (11.75) |
| baseband card | ff_cold_bcs | +5.33 dB | -1.24 dB | -1.64 dB | +1.13 dB | -9.2 dB (11.7) | -8.3 dB (11.75) |
| RF card | tt | +4.78 dB | -0.75 dB | -0.78 dB | +0.40 dB | -14.2 dB (12.05) | -13.2 dB (11.95) |
| RF card | ss_hot | +5.51 dB | +0.57 dB | +0.35 dB | +0.13 dB | -14.9 dB (11.75) | -14.2 dB (11.65) |
| RF card | ss_cold | +4.44 dB | +0.35 dB | +0.21 dB | +0.27 dB | -14.2 dB (11.85) | -13.3 dB (11.7) |
| RF card | ff_cold | +5.08 dB | -1.30 dB | -1.38 dB | +0.50 dB | -13.7 dB (12.35) | -12.4 dB (12.25) |
| RF card | ff_cold_bcs | +6.21 dB | -1.05 dB | -1.19 dB | +0.41 dB | -13.7 dB (12.35) | -12.4 dB (12.3) |

JONRA has no selectivity near the band, and this revision has less than the last: the 2.4 GHz band
gets up to 2.06 dB more high-gain gain than the band's least (ff_cold, baseband card; 1.38 dB on the
RF card), where the last revision's worst was 0.45 dB more, and the 1.71 to 2.17 GHz band up to
1.71 dB more. Only the 0.70 to 0.96 GHz band is held down, by 3.6 to 6.2 dB, and the 5.15 to 5.85 GHz
band gets 0.13 to 1.48 dB less. Rejection of the blockers has to come from the filtering ahead of
JONRA. Low gain has no more selectivity than high gain: its S21 rises toward low frequency (the
curves, *S-parameters*).

In the band (3.1 to 4.8 GHz) S12 is at most -35 to -38 dB on both cards at every corner (read from
the same runs' S-parameter data). Out of the band S12 peaks near 11 to 12.4 GHz, at -8.1 to -10.2 dB
on the baseband card and -12.4 to -14.9 dB on the RF card. There high-gain S21 is -8.9 to -11.1 dB on
the baseband card and -15.4 to -21.0 dB on the RF card, so the amplifier is passive and nearly
reciprocal at that frequency, and K stays above 2.7 on the baseband card. As in the last revision,
the peak is recorded here and not mended.

### Wiring loss

`make wiring-loss` reruns the sign-off's own extracted sp run at ss_hot with the wiring capacitors
(the 236 C lines of the extracted netlist, 1.669 pF) deleted, device junctions kept, and then each
RF net's wiring alone deleted. Least high-gain S21 at ss_hot is 14.20 dB drawn and 17.11 dB bare:
the wiring costs 2.91 dB, against the second pass's budget of 1.0 dB, which is missed and open
(signoff/pending). The last revision lost 2.83 dB.

| net | wiring | S21 lost | | net | wiring | S21 lost |
|---|---|---|---|---|---|---|
| out2 | 46 fF | 0.79 dB | | vg1 | 84 fF | 0.55 dB |
| ld | 49 fF | 0.44 dB | | sl1 (between Rld and Mld) | 13 fF | 0.30 dB |
| rfin | 50 fF | 0.29 dB | | in2 | 10 fF | 0.28 dB |
| sh2 (between Csh1 and Msw) | 19 fF | 0.21 dB | | g5m (M5's gate, after Rst) | 8 fF | 0.17 dB |
| lm_s | 35 fF | 0.16 dB | | sb1 (between Rby and Mby) | 4 fF | 0.13 dB |
| g5 | 10 fF | 0.12 dB | | lm_d | 82 fF | 0.10 dB |
| fb1 | 16 fF | 0.10 dB | | fb | 2 fF | 0.05 dB |
| sh1 | 5 fF | 0.05 dB | | s5 | 68 fF | 0.05 dB |
| ls | 84 fF | 0.00 dB | | rfout | 51 fF | 0.00 dB |

The per-net losses do not add to the whole. Against the last revision, out2's share fell from 0.97
to 0.79 dB and the in2 switch's node sh4 (0.46 dB) is gone with the in2 shunt, but ld now costs
0.44 dB where its wiring was worth -0.18 dB before (part of the stage-1 load that Ld was tuned
against), and the new low-gain nodes sl1, sb1 and g5m add 0.30, 0.13 and 0.17 dB. Much of this
capacitance is inside the devices and is not wiring that a floorplan can shorten: each 10 um finger
pair couples about 1.5 fF from drain to source through its contact strips, and each capacitor unit
has its bottom plate's capacitance to the substrate.

### Supply current

The specification gives the LNA a budget of about 7 mA, and the second pass aimed at 9 mA at tt. The
settled supply current is 10.25 mA at tt (12.30 mW, row power_hg; 10.22 mA in the last revision).
Stage 1 draws 4.14 mA, which returns through Ls to VSSRF, stage 2 2.63 mA, the buffer 3.19 mA and
the bias and the inverters the rest, 0.29 mA (device currents in an operating-point run of the
schematic at tt, the schematic sp run's folder rerun as an operating point; its supply current is
the extracted core's 10.25 mA, since capacitance-only extraction does not move DC). Against the last
revision, stage 2 took 0.46 mA more (M4 at 110 um) and the buffer 0.43 mA less (one finger of M6
off), so that low gain compresses later at ss_cold (*Design failures*, section *The fourth pass*).
ss_cold draws 0.881 of tt (9.04 mA). The miss against both budgets stays open in the project's
pending list, and the project row supply_current_tt holds the current at 10.52 mA.

The power and idle rows are read over the last 20 ns of a 1 us run from a supply ramp. M1's bias
starts through the 10 kohm gate resistor and the 4.5 pF input DC block.

### Device models

The kit's sg13_lv MOS devices have two model cards: the baseband card (rfmode=0, the default) and
the RF card (rfmode=1), which adds gate resistance, a non-quasi-static channel and a substrate
network. Their DC is the same. The same drawn fingers can also be netlisted one instance a finger, as
Magic extracts them, or grouped into multi-finger instances, and the cards treat the two
differently, so JONRA is signed off on two netlistings:

| configuration | card | netlisting | made by |
|---|---|---|---|
| signoff/jonra.toml | baseband | one instance a finger, Magic's extracted netlist as it is | `signoff extract signoff/jonra.toml jonra_core` |
| signoff/jonra_rf.toml | RF, rfmode=1 on every MOS | Magic's fingers in instances of three | `make rf-netlist` (build/rf/jonra_core.spice) |

`make rf-netlist` rewrites Magic's netlist with scripts/rf_netlist.py. Fingers that share their gate,
their pair of drain and source nets, their bulk, w and l become instances of three fingers, and a
remainder joins the last group, so a device of one or two fingers stays one instance. Each
instance's w is its fingers' total, ng their count, and ad, as, pd and ps their sums. Capacitors,
resistors and nets stay Magic's. Three fingers is the smallest group that the RF card models
without its small-ng shortening of the gate, and it spreads the card's per-instance gate
resistance over the device as a gate strapped at many points does.

Only the wiring capacitors (the C lines) of both netlists are Magic's: each card computes the
devices' own capacitance. The cards differ in the following ways:

- The baseband card divides its outer gate fringe (cfrw, 2e-16) by ng, so each one-finger instance
  carries about 2 fF of gate-drain and of gate-source fringe, about 80 fF on M1's 42 fingers. The
  NMOS RF card keeps about 1e-18/ng where pre_layout=0, because it expects the extraction to supply
  the fringe; Magic extracts about 11 fF between vg1 and lm_d.
- The RF card lengthens the gate's charge length of one- and two-finger instances (dlq, 40 nm more
  where ng is below 3). M1's gate capacitance at 4 GHz and tt is 504 fF on the baseband card one
  instance a finger, 416 fF on the RF card one instance a finger, 340 fF on the baseband card as one
  instance, and 284 fF on the RF card as one instance.
- The RF card adds a gate resistance of about 40 ohm (rgo) once per instance, plus rshg at 3 ohm a
  square. M1 as one 42-finger instance gets 40.7 ohm, and as 42 one-finger instances about 1.4 ohm
  in all. The PMOS RF card keeps its fringe ((1e-16 + 1e-18)/ng), with rgo 22 ohm and rshg 20.
- The RF card's non-quasi-static channel makes transients about 4 times slower. The RF
  configuration's op bench (benches/op_rf.spice) therefore starts from the operating point, stirs
  the supply with a 10 mV, 1 ns step, and reads power and idle output over the last 20 ns of 300 ns
  a range, where the baseband op bench runs 1 us from a supply ramp.

`make netlistings` runs the sign-off's sp and noise benches once on the extracted core at each
corner and reruns each run folder under five netlistings (scripts/netlistings.sh). It runs tt,
ss_hot, ss_cold and ff_cold, not ff_cold_bcs. Worst of those four, extracted core, at this revision
(the run's table, build/netlistings/table.md; its unchanged rerun reproduced the sign-off run's
figures); K is the least from 0.1 to 20 GHz, at the frequency named, and every other figure is over
3.1 to 4.8 GHz:

| netlisting | S21_HG least | NF_HG most | S11_HG most | S11_LG most | K_HG least | K_LG least | S22_HG most |
|---|---|---|---|---|---|---|---|
| baseband, one instance a finger (signoff/jonra.toml) | 14.20 dB ss_hot | 3.53 dB ss_hot | -9.52 dB ss_cold | -9.57 dB ss_cold | 2.729 at 12.55 GHz, ff_cold | 3.061 at 13.3 GHz, ff_cold | -10.97 dB ss_cold |
| RF, one instance a finger | 16.53 dB ss_hot | 3.51 dB ss_hot | -9.08 dB ff_cold | -11.79 dB ff_cold | 1.572 at 6.1 GHz, ff_cold | 2.773 at 9.9 GHz, ff_cold | -11.66 dB ss_cold |
| baseband, groups of three | 17.16 dB ss_hot | 3.27 dB ss_hot | -9.13 dB ff_cold | -11.88 dB ff_cold | 1.618 at 9.1 GHz, ff_cold | 1.990 at 10.15 GHz, ff_cold | -12.04 dB ss_cold |
| RF, groups of three (signoff/jonra_rf.toml) | 17.33 dB ss_hot | 3.68 dB ss_hot | -8.27 dB ff_cold | -10.47 dB ff_cold | 1.350 at 6.5 GHz, ff_cold | 3.274 at 9.75 GHz, ff_cold | -13.06 dB ss_cold |
| RF, one instance a device | 14.50 dB ss_hot | 5.85 dB ss_hot | -9.66 dB ff_cold | -9.77 dB ss_hot | 2.846 at 5.5 GHz, ff_cold | 4.132 at 0.85 GHz, ff_cold | -14.65 dB ss_cold |

The same runs' low-gain figures (each netlisting's sp post.log, worst of the four corners): the step
at 3.1, 3.5, 4, 4.5 and 4.8 GHz, low gain's ripple less high gain's, high gain's group delay less
low gain's at the channel centres, and the most spread of either range's delay within a channel:

| netlisting | step over the band | ripple excess, most | delay, high less low | spread in a channel, high / low |
|---|---|---|---|---|
| baseband, one instance a finger (signoff/jonra.toml) | 10.80 to 12.44 dB | 1.17 dB ss_cold | 55.3 to 75.5 ps | 11.7 / 7.1 ps |
| RF, one instance a finger | 11.08 to 13.33 dB | 1.50 dB tt | 44.9 to 60.1 ps | 15.7 / 6.2 ps |
| baseband, groups of three | 11.21 to 13.10 dB | 1.47 dB ss_cold | 44.0 to 55.9 ps | 12.5 / 6.2 ps |
| RF, groups of three (signoff/jonra_rf.toml) | 11.14 to 12.95 dB | 1.41 dB ss_cold | 40.0 to 49.6 ps | 11.1 / 6.1 ps |
| RF, one instance a device | 11.10 to 12.74 dB | 1.14 dB ss_cold | 55.2 to 64.7 ps | 9.3 / 7.2 ps |

The per-corner tables are in build/netlistings/ after the run. You should read them as follows:

- Every netlisting holds the match, gain and stability: K_HG is 1.35 or more, S11 is -8.27 dB or
  lower in both ranges, and least high-gain S21 is 14.20 dB or more. The one figure over its limit
  is the noise figure of one instance a device (the last item). The input match is set by Ls, Lg,
  M1's own gate capacitance and Cex, a 97 fF capacitor (8 um cap_cmim) from vg1 to ls beside M1's
  gate-source capacitance, so it does not rest on the outer gate fringe that the baseband card
  gives each one-finger instance and that grouped fingers and the RF card lack. Rby across part of
  Rfb holds the low-gain match with the cut at ld: S11_LG is -9.57 dB or lower on all five.
- The step stays within 10 to 14 dB across the band on all five netlistings. The delay difference
  depends on the netlisting: only the RF card in threes, the signed-off RF configuration, keeps it
  under 50 ps at all four corners; the signed-off baseband netlisting is the worst, at 75.5 ps.
  Low gain's ripple excess reaches 1.501 dB on the RF card one instance a finger at tt, 0.001 dB
  over the 1.5 dB of ripple_lg, on a netlisting that no sign-off configuration runs.
- K from 0.6 to 1 GHz, where the supply lead resonates with the decap, stays above 3.7 on every
  netlisting (least 3.78, RF in threes, low gain, ff_cold, read from the runs' S-parameter data).
  High gain's least K lies near 5.5 to 6.5 GHz on the RF netlistings, at 1.35 or more; near 9.1 GHz
  on the baseband card in threes; and near 12.35 to 12.55 GHz on the signed-off netlisting. The
  follower's gate stopper Rst holds K above the band now that the in2 shunt's off capacitance no
  longer does (*Design failures*, section *The fourth pass*).
- One instance a device is still the RF card's harshest netlisting for noise: 40 ohm of rgo once on
  M1's gate gives 5.85 dB of noise figure at ss_hot. A 42-finger gate contacted at both ends of
  every finger has a distributed poly resistance near 0.5 ohm, so this figure overstates the drawn
  gate's resistance. The three-finger netlisting puts 14 instances' rgo in parallel on M1, about
  2.9 ohm.

### Corner crossings

ff_cold_bcs (ff, -40 C, res bcs), a crossing until the last revision, is a sign-off corner now, so
every row runs there (the tables above). The other two crossings, ss at 125 C with res wcs
(ss_hot_wcs) and ff at 1.08 V and 125 C (ff_hot_low), were run on the extracted core of this
revision (`make crossings`, recorded in *Corner crossings*). Every locked row holds at both: least
high-gain S21 is 13.94 dB at ss_hot_wcs, 0.94 dB inside its limit, and the 4 GHz step 10.82 and
10.85 dB, inside 10 to 14 dB. Three project rows do not: the step at 3.1 GHz is 9.94 dB at
ss_hot_wcs, under step_3g1's 10 dB; the 4 GHz step is under step_4g_centred's 11 dB at both; and
the delay difference is 68.4 and 57.9 ps, over 50 ps, as at every sign-off corner on this card. The
two crossings that came within 0.4 dB of a limit in the first cut stay project rows through `at`,
s21_hg_ff_low_hot (14.17 dB) and gain_step_ss_hot_wcs (10.82 dB), both met.

### Figures at 4 GHz by corner

These are the model's parameters, refitted by `make model-params` at this revision on both cards at
the five sign-off corners, from runs of the sp, noise and p1db benches on the extracted core at each
corner (S21 and noise figure at 4 GHz, input 1 dB point from the p1db bench's stepped tone), on the
baseband card (model/jonra_params_CORNER.svh, from signoff/jonra.toml):

| corner | S21, high / low gain | noise figure, high / low gain | input 1 dB point, high / low gain |
|---|---|---|---|
| tt | 18.57 / 6.55 dB | 2.24 / 5.20 dB | -26.2 / -17.1 dBm |
| ss_hot | 15.61 / 3.71 dB | 3.14 / 7.15 dB | -25.8 / -16.5 dBm |
| ss_cold | 18.96 / 6.79 dB | 1.76 / 4.18 dB | -28.6 / -19.6 dBm |
| ff_cold | 20.21 / 8.31 dB | 1.68 / 3.97 dB | -26.1 / -17.2 dBm |
| ff_cold_bcs | 20.17 / 7.36 dB | 1.70 / 4.32 dB | -26.2 / -16.4 dBm |

On the RF card (model/jonra_params_rf_CORNER.svh, from the same benches in signoff/jonra_rf.toml):

| corner | S21, high / low gain | noise figure, high / low gain | input 1 dB point, high / low gain |
|---|---|---|---|
| tt | 20.85 / 8.55 dB | 2.26 / 5.14 dB | -28.0 / -18.7 dBm |
| ss_hot | 17.66 / 5.59 dB | 3.14 / 6.95 dB | -27.6 / -18.1 dBm |
| ss_cold | 20.97 / 8.67 dB | 1.78 / 4.12 dB | -30.3 / -21.0 dBm |
| ff_cold | 22.67 / 10.45 dB | 1.71 / 3.97 dB | -28.1 / -18.8 dBm |
| ff_cold_bcs | 22.42 / 9.35 dB | 1.76 / 4.38 dB | -28.0 / -17.9 dBm |

The RF card gives 2.0 to 2.5 dB more gain in high gain and 1.9 to 2.1 dB more in low gain: its
grouped fingers carry less gate fringe and Miller capacitance than the baseband card's one-finger
instances.

Low gain's compression, by corner. Low gain compresses 8.96 to 9.79 dB later than high gain on the
baseband card and 9.27 to 10.14 dB later on the RF card: the cut at ld takes most of the step ahead
of stage 2's input device M3, whose input swing sets the 1 dB point in both ranges (*JONRA low-gain
compression*), so M3 sees less swing in low gain at the same input. Low gain's 1 dB point falls with
the gain. On the baseband card it is -19.6 dBm at ss_cold and -16.4 to -17.2 dBm at the other
corners, so the rows that gate it, p1db_lg_corners (at least -20 dBm at every corner) and
p1db_lg_over_hg (at least 6 dB above high gain's), hold with 0.44 dB and 2.96 dB of margin; these
two are rows of signoff/jonra.toml only. On the RF card it is -21.0 dBm at ss_cold, 1.0 dB under
-20 dBm, and -17.9 to -18.8 dBm elsewhere; no row of signoff/jonra_rf.toml gates it at any corner but
tt, where the stretch row p1db_lg holds (-18.72 dBm). The low-gain noise figure is higher than high
gain's because the cut at ld attenuates ahead of stage 2's noise.

## The real-number model

model/jonra_rnm.sv is a real-number SystemVerilog model for system simulation (Icarus Verilog 13,
`iverilog -g2012`). Its ports are voltages:

| port | type | meaning |
|---|---|---|
| rfin | input real | the incident wave's voltage at the 50 ohm input: half the EMF of a matched source |
| range_v | input real | the RANGE pin's voltage: 0.7 VDD to VDD + 0.3 V is high gain, -0.3 V to 0.3 VDD low gain |
| rfout | output real | the voltage across the 50 ohm load |

Each range is one instance of `jonra_rnm_path`, which reads like its equation:
rfout = G A tanh((rfin + n) / A), with G = 10^(S21/20), A set so that a sine at the input 1 dB point
comes out 1 dB under G, and n the added input noise: Gaussian, rms sqrt((F - 1) k T0 B R0) with F
from the noise figure, T0 = 290 K, R0 = 50 ohm, renewed every 1/(2B) with B = 20 GHz, from fixed
seeds. A RANGE voltage between the two levels, outside the rails, or NaN gives a NaN output, the
model's unknown; so does a NaN input. There is no default range.

Compile the corner's parameter file first, then the model and your bench:

    iverilog -g2012 -o sim model/jonra_params_tt.svh model/jonra_rnm.sv my_bench.sv

The parameter files, model/jonra_params_{tt,ss_hot,ss_cold,ff_cold,ff_cold_bcs}.svh for the baseband
MOS card and model/jonra_params_rf_{tt,ss_hot,ss_cold,ff_cold,ff_cold_bcs}.svh for the RF card, are
generated by `make model-params` and committed; this revision refitted all ten. Take the file of the
card that your transistor-level runs use. The model bench of each sign-off configuration compares
the model, with its own card's file, with the transistors on that card. The model's defaults come
from their defines, so a missing file or define stops the compile. CI never refits them: the model
bench compares the committed model with the transistors at each corner, so a slip in the circuit
moves only the transistor side. The planted fault switch_width, which enters the out2 shunt's switch
Msw with one finger's width (10 um over six fingers) in the schematic and the layout alike, moves
low-gain S21 at 4 GHz 0.54 to 1.38 dB away from the committed model over the corners in the sign-off
run of this revision; model_s21_lg catches it at ss_hot (1.38 dB) and ss_cold (1.26 dB), and at tt,
ff_cold and ff_cold_bcs (0.93, 0.59 and 0.54 dB) the error stays under the row's 1 dB.

`make model-test` runs the model's self-checking Icarus bench (model/jonra_rnm_tb.sv) on every
corner's file and on a known-answer file. It checks each range's gain, the range step, the 1 dB point
in each range, the added noise against the noise-figure formula, and the NaN output for an unknown
RANGE or input, and fails on any unknown output where a known one is due. `make model-compression`
and `make model-two-tone` give the records that are too long for CI:

| figure, model, tt parameters | high gain | low gain | run |
|---|---|---|---|
| input 1 dB point, from the compression curve in 1 dB steps | -26.1 dBm | -17.2 dBm | `make model-compression` |
| input third-order intercept, two tones each 20 dB under the range's 1 dB point | -17.2 dBm | -8.2 dBm | `make model-two-tone` |

A tanh limiter's IIP3 follows from its 1 dB point alone (about 9 dB above it), so the two-tone
figures are the model's, not a measurement of the transistors. The two-tone run keeps the model's
noise off, because the third-order products sit about 58 dB under each tone.

## Curves

Each plot is drawn by `make plots` from the runs it names, at this revision, on the baseband card
(`signoff sim signoff/jonra.toml` at each corner, whose figures are the sign-off run's). The plots
show tt, ss_hot, ss_cold and ff_cold; ff_cold_bcs is in the tables above.

![S-parameters](s_parameters.png)

High-gain and low-gain S21 at tt, ss_hot and ff_cold, and S11 in both ranges at tt; the band is
shaded (sp bench, extracted core).

![Band and step](band.png)

High-gain and low-gain S21 from 2 to 6 GHz at the four corners, and the step between them against
the 10 and 14 dB limits; the band is shaded (sp bench, extracted core). In the band the step runs
10.8 to 12.4 dB at these corners.

![Group delay](group_delay.png)

Group delay of both ranges over 3.0 to 5.0 GHz on the sp bench's fine sweep, with the three UWB
channels (centres dotted, edges grey), and high gain's less low gain's below, with the 50 ps limits
and the values at the channel centres as dots (sp bench, extracted core). At the centres the
difference is 75.5 ps at most, at ss_hot: over the 50 ps of delay_step at every corner.

![Noise figure](noise_figure.png)

Noise figure over the band at the four corners in both ranges, from `.noise` with the source taken
at 290 K (noise bench, extracted core).

![Stability](stability.png)

Rollett K from 0.1 to 20 GHz in both ranges at tt and ff_cold (sp bench, extracted core). It stays
above 2.7 everywhere; its least lies near 12.5 GHz.

![Compression](compression.png)

Output against input power at 4 GHz in both ranges, from the real-number model with the tt
parameters (`make model-compression`).

![RANGE settling](range_settle.png)

The output envelope of a -40 dBm, 4 GHz tone after a RANGE edge in each direction, with the 0.5 dB
band (settle bench at tt, extracted core).

![Layout](layout.png)

The drawn core (build/gds/jonra_core.gds from `make layout`), 363 x 222 um. The RF line runs along
the top in signal order: Cex at the left end beside M1's gate and source, rfin entering Cin at the
left edge, M1 in its substrate ring with its replica finger and dummies, then M2 with its replica,
R1 over Cfb, Rfb, and stage 1's low-gain devices (Rby against Rfb's fb1 end, Mby and Mld in one
well, Rld against Cc1), stage 2 with Rsh and Msw beside each other over Csh1, the buffer with the
gate stopper Rst between Rg5 and M5, and the two RANGE inverters; rangeq, which is static, runs on
Metal4 along the top edge above the vdd bus, away from the RF nets; the inductor, vssrf, feedback
and RANGE pins leave from the top edge over their devices, and rfout leaves over Cout at the right.
Each RF capacitor sits in the row of 30 um slots under the devices it serves. vssrf is Ccas's bottom
plate alone, on one Metal5 wire up between M1's ring and M2's group and along the top edge to its
pin beside ls, with no substrate tie, so that it stays apart from vss. Below the RF capacitors are
the bias PMOS row, the bias nets' bars, the bias NMOS row beside the bias capacitors and the damping
resistor, and the decap bank in the bottom three rows and the last slot of the bias row. vss and vdd
meet two straps in one column: vdd's lands on the bank's top plates, and vss's stops short of the
bank, whose bottom plates reach vss only through the damping resistor.

## Blocks

The core holds four leaf blocks and the supply decap, 45.5 pF as 34 units of 30 um cap_cmim, all
in series with the 4 ohm damping resistor (half a square of rsil) from vdd to vss. Stage 1's devices
and the decap, with the reasons for their sizes (cells/jonra_stage1.sch and netlist/jonra_core.spice;
currents from the operating-point run of the schematic at tt, *Supply current*):

| device | size | connection and reason |
|---|---|---|
| M1 | 420 um, 42 fingers of 10 x 0.13 um | rfin through Cin on its gate (vg1), source on ls: gate capacitance for an input Q near 1; 4.14 mA at tt from the mirror |
| M2 | 180 um, 18 fingers of 10 x 0.13 um | the cascode, gate on vcas, from lm_s to ld: its Vgs leaves M1 100 mV or more over Vdsat at 1.08 V |
| Cin | 4.5 pF, four 27.5 um cap_cmim | rfin to vg1: DC block, large against the gate, so M1 sets the match |
| Cex | about 97 fF, 8 um cap_cmim | vg1 (top plate) to ls, beside M1's gate-source capacitance: with Lg and Ls it sets the input resonance, so the match does not rest on the gate fringe that the MOS cards model differently |
| Ccas | 1.35 pF, 30 um cap_cmim | vcas to vssrf: the cascode gate's decoupling, on Ls's own ground; on vss, the output current's return through the VSS lead drove M2's gate |
| Cc1 | 0.2 pF, 11.5 um cap_cmim | ld to in2: with stage 2's input resistance a high-pass below the band, tuned out by Ld |
| Rfb | 1.8 kohm, rppd 0.5 x 3.25 um | ld to fb1, the R-C feedback to vg1 through Cfb: the real part for the match at 3.1 GHz |
| Cfb | 1.35 pF, 30 um cap_cmim | the feedback's DC block, small beside Rfb at 4 GHz |
| Rld | 110 ohm at tt, rppd 3 x 1 um (100 to 119 ohm over the resistor corners, flat over temperature) | ld to sl1: the low-gain cut at ld, most of the step, ahead of M3, so low gain compresses late; in rppd, so rsil's rise with temperature sets less of the step (planted fault ld_cut_rsil draws it in rsil) |
| Mld | 50 um PMOS, 5 fingers of 10 x 0.13 um | sl1 to vdd, gate rangeq: source at vdd, full gate drive and no DC across it in high gain; about 30 to 60 ohm on over the corners, a third of the cut, counted in the step's spread; 120 um cost 0.8 dB of high gain |
| Rby | 0.9 kohm, rppd 0.5 x 1.5 um (826 to 982 ohm) | fb1 to sb1: with Mby, Rfb's low-gain bypass, about 0.6 kohm with Rfb in low gain, where the cut at ld lowers the feedback's gain; holds S11 in low gain (-6.8 dB without it on the baseband card) |
| Mby | 10 um PMOS, one finger of 10 x 0.13 um | sb1 to ld, gate rangeq: both ends near vdd, 140 to 320 ohm on |
| decap | 45.5 pF, 34 units of 30 um cap_cmim, through 4 ohm | vdd to vss: the whole bank damped holds K near the supply lead's resonance at about 0.75 GHz |

Stage 2 and the buffer, where this revision changed them (cells/jonra_stage2.sch and
cells/jonra_buffer.sch):

| device | size | connection and reason |
|---|---|---|
| M3 | 44 um, 4 fingers, 0.13 um | in2 to out2, the common source; 2.63 mA at tt |
| M4 | 110 um PMOS, 11 fingers of 10 x 0.2 um (was 90 um) | vdd to out2, the current source, 52 times its mirror MR4: M3's overdrive, as low gain compresses on M3's input swing at ss_cold; 2.63 mA at tt |
| Rsh | 85 ohm at tt, rsil 0.5 x 5 um (60 to 124 ohm over the corners and -40 to 125 C) | out2 to sh1: the specification's rsil shunt load, the part of the step after M3; short, so rsil's rise with temperature moves the step little |
| Csh1 | 0.34 pF, one 15 um cap_cmim | sh1 to sh2: the shunt's DC block, 151 ohm at 3.1 GHz and 98 ohm at 4.8 GHz, most of the branch's impedance: the cut deepens toward the band's top, where high gain falls, and drifts little over temperature |
| Msw | 60 um NMOS, 6 fingers of 10 x 0.13 um | sh2 to vss, gate rangeb: source at vss, full gate drive, about 17 ohm on; wider costs high gain through its off capacitance, narrower adds its drift to the step (planted fault switch_width) |
| Mi3, Mi4 | 4 um PMOS, 2 um NMOS, 0.13 um | the second inverter: rangeb in, rangeq out to stage 1's PMOS switches, so the RANGE pin reaches no gate beside ld (planted fault range_polarity) |
| Rst | 118 ohm, rppd 2 x 0.65 um | g5 to g5m, M5's gate: the follower's gate stopper; with the in2 shunt gone, K fell under 1 above the band on the grouped netlistings; 197 ohm cost 0.3 dB of high gain at ss_hot |
| M6 | 105 um, 7 fingers of 15 x 0.2 um (was 120 um in 8) | s5 to vss, the buffer's tail, 44 times MR6: 3.19 mA at tt; the finger taken off went to stage 2 as current |

The in2 shunt of the last revision (Rsh2, Csh3, Msw2) and the out2 shunt's second capacitor Csh2
are gone.

The bias and signal nodes sit at the following DC voltages at tt, 1.2 V and 27 C, in high gain
(the operating-point run of the schematic at tt above; capacitance-only extraction does not move
DC).

| node | block ports | nominal |
|---|---|---|
| vg1 | bias out, stage 1 in: M1's gate, through 10 kohm from its replica | 0.52 V |
| vcas | bias out, stage 1 in: cascode gate, one resistor drop below vdd | 1.04 V |
| vb2 | bias out, stage 2 in: PMOS load's gate, decoupled to vdd | 0.44 V |
| vb3 | bias out, buffer in: tail's gate | 0.55 V |
| vg3 | bias out, buffer in: follower's gate bias, one resistor drop below vdd | 1.06 V |
| lm_d | stage 1: M1's drain | 0.41 V |
| ld | stage 1: cascode drain (1.14 V in low gain, with the cut at ld closed) | 1.13 V |
| in2, out2 | stage 2 in and out (one Vgs through Rf) | 0.68 V |
| s5 | buffer: the follower's source | 0.42 V |
| rangeq | stage 2 out, stage 1 in: RANGE's level, made by the second inverter | vdd in high gain, 0 V in low gain |

M1's replica is a cascode: MR1, one finger of M1's geometry in M1's array, under MR2, one finger of
M2's geometry in M2's array, with its gate on vcas, so that MR1 sees M1's Vds.

Headroom is not met at ss_hot: `make headroom` (schematic operating point, which extraction does not
move; the script holds 50 mV) stops at ss_hot, where stage 2's current source M4 keeps 44 mV of Vds
over its saturation voltage, down from 70 mV in the last revision, with M4 at 110 um carrying
2.63 mA. The other held devices keep 63 mV or more at ss_hot and ss_cold (the ss_cold half run alone
with the same command): the follower's tail M6 69 mV at ss_hot and 63 mV at ss_cold, M4 93 mV at
ss_cold, M1 123 and 100 mV. The headroom script's 50 mV is the project's own margin; no sign-off
row holds it.

## Open items

The project's pending list, signoff/pending, printed by CI, is the record of what is open, with each
item's figures. Against this revision's runs, what is not met is:

- delay_step on the baseband card: high gain's group delay less low gain's is 55.3 to 75.5 ps at
  the channel centres against 50 ps (*Modes*); on the RF card in threes it holds (49.6 ps).
- The supply current against the specification's budget of about 7 mA and the second pass's aim of
  9 mA: 10.25 mA at tt (*Supply current*).
- The wiring loss against its 1.0 dB budget: 2.91 dB at ss_hot (*Wiring loss*).
- A script of the project's own for the LU.b and wide-line spacing rules: the sign-off's DRC runs
  the kit's full deck, which holds them.
- The headroom script's 50 mV at ss_hot on stage 2's current source M4 (44 mV, *Blocks*), which no
  sign-off row holds.
- Low gain's 1 dB point on the RF card at ss_cold: -21.0 dBm (`make model-params`), under the
  -20 dBm that p1db_lg_corners holds on the baseband card; no row of signoff/jonra_rf.toml runs it
  at that corner.
- At the corner crossings, which CI does not run: the step at 3.1 GHz at ss_hot_wcs (9.94 dB against
  step_3g1's 10 dB) and the 4 GHz step at ss_hot_wcs and ff_hot_low (10.82 and 10.85 dB against
  step_4g_centred's 11 dB) (*Corner crossings*).

The gain step at the
band's edges, open in the last revision, is met: it is now the rows step_3g1 and step_4g8, with
step_3g5 and step_4g5 between them, on both cards. The power-down mode, the LEF view and the model's
pin behaviour with the power-down mode are later work.
