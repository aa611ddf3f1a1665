# JONRA datasheet

JONRA is a two-range wideband low-noise amplifier for the 3.1 to 4.8 GHz UWB band, a hard macro on
the sg13_lv MOS devices of IHP SG13G2, supplied from 1.08 to 1.32 V over -40 to 125 C. A
source-degenerated cascode, whose common-source device and cascode are joined through an interstage
inductor, drives a resistive-feedback second stage and a source-follower output buffer into 50 ohm.
The static RANGE pin selects high gain for sensitivity or low gain, about 12 dB lower, for strong
nearby transmitters. The four inductors are off-core lumped parts with a Q of 10 at 4 GHz.

JONRA has no logic. It has no clocked or synthesised circuit, so it has no OpenROAD flow, no logic
bench and no logic fault. The RANGE inverter is two transistors inside the core.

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
| VSS | ground | core ground |
| VSSRF | ground | RF ground of stage 1: the return of the degeneration inductor Ls and of the cascode gate's decoupling Ccas; give it its own ground connection, apart from VSS, and join the core's vssrf pin to it |
| IREF | input | 50 uA reference current into the pin |
| RANGE | input | 1.2 V CMOS level: high or open selects high gain, low selects low gain |

The drawn core has thirteen pins on its edge: vdd, vss, vssrf, iref, range, rfin, ls, lm_d, lm_s,
ld, in2, fb and rfout. rfin and iref leave on the left edge, every other pin on the top edge, over
the devices it serves; vssrf sits beside ls. You place the four inductors between them: Lg from RFIN
to rfin (2.05 nH), Ls from ls to VSSRF (0.775 nH), Lm from lm_d to lm_s (1.4 nH) and Ld from ld to
VDD (6.3 nH). You must join the core's vssrf pin to VSSRF, the ground that Ls returns to, and give
VSSRF its own ground connection: the buffer's output current returns through VSS, and on a ground
shared with it the cascode gate's decoupling feeds RFOUT's signal back into stage 1. With Ccas on
VSS, high-gain K fell below 1 near 6.5 GHz on the RF card in the last revision; in this one, a
rerun of the sign-off's extracted sp runs with Ccas's line moved to VSS gave high-gain S21 of
12.84 dB at ss_hot on the baseband card and K_HG of 1.017 on the RF card at ff_cold (*Design
failures*, section *Stable and matched on every netlisting*). You must also join fb to in2 beside
the core, which closes stage 2's feedback loop. The two are separate pins only so that the loop can
be opened for a stability test. netlist/jonra_top.spice shows both connections.

## Modes

| RANGE | mode | gain at 4 GHz, tt | what changes |
|---|---|---|---|
| high, or open | high gain | 18.28 dB | both low-gain shunts are open |
| low | low gain | 6.23 dB | a shunt on stage 2's input (Rsh2, 9 ohm; 1.35 pF; the switch Msw2) cuts the signal ahead of M3, and a shunt on its output (Rsh; 0.16 pF; the switch Msw) loads out2 |

The gains are S21 at 4 GHz at tt on the baseband card (sp bench, extracted core, the sign-off run);
the RF card gives 20.43 and 8.87 dB.

RANGE is a static control. A weak long-channel pull-up holds an open pin high, so an unconnected pin
gives high gain (high-gain S21 with the pin open is 14.29 dB least over the band at ss_hot, the same
as a driven pin, range_open bench). Both switches have their sources at VSS and the full supply on
their gates, and neither shunt carries DC current, so RANGE moves no bias point: the output
envelope comes within 0.5 dB of its final value at most 1.75 ns after a RANGE edge (row
range_settle below). The gain step
is untrimmed: it is 11.13 to 13.17 dB at 4 GHz over the corners on the baseband card and 11.00 to
12.04 dB on the RF card, as drawn, with no trim. Across the band it is 12.24 to 12.70 dB at 3.1 GHz
and 14.80 to 18.33 dB at 4.8 GHz on the baseband card (13.12 to 13.81 and 13.75 to 17.51 dB on the
RF card): it is largest at the band's top edge, because both shunts cut through capacitors, and at
4.8 GHz it exceeds the second pass's aim of at most 14 dB (open item step_band_edges). These are the sp
bench's step figures at each corner, extracted core, in the sign-off runs.

Low gain is the range for strong nearby transmitters, and it compresses later than high gain: the
input 1 dB point is -18.52 dBm or higher in low gain at every corner, at least 7.10 dB above high
gain's (rows p1db_lg_corners and p1db_lg_over_hg, p1db bench, extracted core, baseband card).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| reference current | 50 uA into IREF |
| source and load | 50 ohm, each behind the bench pad model (60 fF in series with 15 ohm to ground) |
| supply leads in the benches | VDD 1 nH and 0.3 ohm; VSS and VSSRF 0.2 nH and 0.1 ohm each |

The corners: tt (1.2 V, 27 C); ss_hot (ss, 1.08 V, 125 C); ss_cold (ss, 1.08 V, -40 C); ff_cold (ff,
1.32 V, -40 C). The passive corners are paired against the transistors where that is worse for this
circuit, as the specification sets them.

## Performance

Every row of the specification and of the project, with its worst figure over the four corners and
its source, on both of the kit's MOS cards. Source "extracted" means the transistor benches on the
extracted core (capacitance only), and "model" the real-number model against them. The baseband
column comes from the sign-off run of this revision, `signoff run signoff/jonra.toml`, on Magic's
extracted netlist as it is (the baseband card, one instance a finger); the RF column from
`signoff run signoff/jonra_rf.toml`, on the same netlist with its fingers in three-finger instances
on the RF card (*Device models* below). Each runs the bench named. The mismatch row is 30
fixed-seed samples at ss_hot. The last column gives the same row on the bare schematic, worst of
the four corners (`signoff sim signoff/jonra.toml sp --corner X --schematic` and the same for noise
at each corner, the leaf schematics with no wire load, baseband card), so that you can read the
cost of the drawn core's wiring; it is blank where the row's bench was not run on the schematic.
The chain is centred on the extracted core, so the bare schematic runs high on gain (17.25 dB of
least high-gain S21 against 14.29 dB drawn): the schematic alone is not the product. The project's
own rows run in the baseband configuration only.

| row | limit | baseband card, worst | RF card, worst | source, run | bare schematic |
|---|---|---|---|---|---|
| s21_hg: high-gain S21, least over the band | at least 13 dB | 14.29 dB ss_hot | 16.50 dB ss_hot | extracted, sp | 17.25 dB |
| nf_hg: high-gain noise figure, most over the band | at most 5 dB | 3.85 dB ss_hot | 4.13 dB ss_hot | extracted, noise | 3.66 dB |
| s11_hg: high-gain S11, most over the band | at most -7 dB | -9.47 dB ff_cold | -8.09 dB ff_cold | extracted, sp | -11.81 dB |
| s11_lg: low-gain S11, most over the band | at most -7 dB | -9.36 dB ss_cold | -9.62 dB ss_cold | extracted, sp | -12.96 dB |
| gain_step: step at 4 GHz, untrimmed | 10 to 14 dB | 11.13 to 13.17 dB ff_cold, ss_cold | 11.00 to 12.04 dB ff_cold, ss_cold | extracted, sp | 11.95 to 12.77 dB |
| s21_hg_mismatch: S21 at 4 GHz, 30 samples | at least 12 dB | 15.04 dB ss_hot | 17.05 dB ss_hot | extracted, sp | |
| power_hg: supply power, high gain, settled | at most 16 mW (tt) | 12.26 mW tt | 12.26 mW tt | extracted, op | |
| k_hg, k_lg: Rollett K, 0.1 to 20 GHz | above 1 | 2.294 at 13 GHz, 1.953 ff_cold | 1.251 at 6.45 GHz, 3.35 ff_cold | extracted, sp | 1.322, 1.938 |
| delta_hg, delta_lg: abs(delta), 0.1 to 20 GHz | below 1 | 0.759 ff_cold | 0.757 ff_cold | extracted, sp | 0.758 |
| function_tt: transient gain, -40 dBm at 4 GHz | at least 13 dB (tt) | 18.21 dB tt | 20.36 dB tt | extracted, tran | |
| function: the same at every corner | at least 13 dB | 15.24 dB ss_hot | 17.22 dB ss_hot | extracted, tran | |
| loop_pm_hg, loop_pm_lg: stage-2 loop phase margin | at least 45 deg | 87.5, 84.6 deg tt, ff_cold | 83.6, 84.0 deg ff_cold | extracted, loop | |
| idle_hg, idle_lg: RFOUT RMS with no input, settled | at most 100 uV | 70.5 uV ff_cold | 70.5 uV ff_cold | extracted, op | |
| model_s21_hg: model against transistors, 4 GHz | at most 1 dB | 0.0725 dB ss_cold | 0.1035 dB ss_cold | model, model | |
| model_s21_lg: the same in low gain | at most 1 dB | 0.010 dB ss_hot | 0.006 dB ss_hot | model, model | |
| p1db_lg (stretch, tt): low-gain input 1 dB point | at least -20 dBm | -17.51 dBm tt | -19.53 dBm tt | extracted, p1db | |
| s22_hg (stretch, tt): high-gain S22, most over the band | at most -10 dB | -12.01 dB tt | -14.61 dB tt | extracted, sp | -14.11 dB (tt) |
| range_settle (stretch): output within 0.5 dB after a RANGE edge | at most 993.6 ns | 1.75 ns ss_hot | 1.5 ns ss_cold | extracted, settle | |
| supply_current (project): at the sp operating point | 7 to 13 mA | 9.05 to 11.27 mA ss_cold, ff_cold | | extracted, sp | 9.05 to 11.27 mA |
| supply_current_tt (project) | at most 10.53 mA (tt) | 10.22 mA tt | | extracted, sp | 10.22 mA |
| p1db_lg_corners (project): low-gain input 1 dB point | at least -20 dBm | -18.52 dBm ss_cold | | extracted, p1db | |
| p1db_lg_over_hg (project): low gain's 1 dB point less high gain's | at least 6 dB | 7.10 dB ff_cold | | extracted, p1db | |
| range_open (project): high-gain S21, RANGE pin open | at least 13 dB | 14.29 dB ss_hot | | extracted, range_open | |
| s21_hg_ff_low_hot (project): S21 at ff, 1.08 V, 125 C | at least 13 dB | 14.19 dB, ff_cold at 1.08 V, 125 C | | extracted, sp | 18.06 dB |
| gain_step_ss_hot_wcs (project): step at ss, 125 C, res wcs | 10 to 14 dB | 12.70 dB, ss_cold at 125 C | | extracted, sp | 12.68 dB |
| gate_conductance (project): conductance into rfin, least, 0.1 to 20 GHz | above 0 | 0.333 mS ff_cold | | extracted, stage (`signoff run signoff/jonra_core.toml`) | |
| area (project): the core's area | at most 84,600 um2 | 80,614 um2 | | layout, `signoff run signoff/jonra_core.toml` | |

Every locked row holds on both cards, and so does every stretch row. The RF card's input match and
high-gain stability, which missed before this revision, now hold: the match is set by
Ls, Lg, M1's own gate capacitance and Cex (*Device models*), and Ccas on VSSRF with the whole decap
damped holds K (*Blocks*).

The noise figure's margin shrank in this revision: 3.85 dB at ss_hot on the baseband card, 1.15 dB
inside the 5 dB limit, and 4.13 dB on the RF card, 0.87 dB inside, against 3.43 and 3.89 dB before.
The rise is the cost of Cc1 at 11.5 um, the damped decap and Cex; a larger Cc1 would buy noise back
but pushed the 4 GHz step over 14 dB at ss_cold (*Design failures*, section *A larger Cc1 for noise
pushed the step over 14 dB*). The other small margins are the step's 13.17 dB at ss_cold on the
baseband card, 0.83 dB inside its 14 dB limit, high-gain S11 on the RF card, -8.09 dB at ff_cold
(1.09 dB), and least high-gain S21, 14.29 dB at ss_hot on the baseband card (1.29 dB). High-gain S22
at tt is -12.01 dB on the baseband card, 2.0 dB inside the stretch row's -10 dB, where the last
revision had 0.14 dB.

The RF card's low-gain 1 dB point is -19.53 dBm at tt, 0.47 dB inside the stretch row. At ss_cold
and ff_cold it is -20.75 and -20.14 dBm, outside the project row p1db_lg_corners, which the RF
configuration does not run (the model's parameter runs on the RF card, `make model-params`, *Figures
at 4 GHz by corner* below).

The noise figure comes from ngspice's `.noise` analysis, with the 50 ohm source taken at 290 K
whatever the corner's temperature. M1's gate resistance is in no extracted netlist: the baseband
transistor model carries none and capacitance-only extraction adds none. M1's 42 fingers of 10 um are
contacted at both ends in the layout, which puts the distributed poly resistance near 0.5 ohm and
costs an estimated 0.1 dB of noise figure or less on top of the figures above. The kit's RF card
carries its own gate resistance; see *Device models* below.

The idle rows read the RMS of RFOUT over the last 20 ns of a 1 us run from a supply ramp, with no
input, on the baseband card, and over the last 20 ns of 300 ns from the operating point on the RF
card. The supply current has settled by then (it moves 0.003 % or less between the last two 20 ns
windows at every corner of the baseband runs), and what remains at RFOUT is DC, not oscillation.
The 415 ohm output shunt ties RFOUT to the core's VSS, and the bench's VSS lead (0.1 ohm) carries
the supply current less stage 1's, which returns through VSSRF: at the sp bench's operating point,
extracted core, VSS sits 0.53 to 0.69 mV above the bench's ground over the corners (the sign-off's
sp run folders rerun as an operating point with 50 ohm on each port). The shunt and the 50 ohm load
divide that to the rows' 54.1 to 70.5 uV over the corners (82.0 uV at the ff, -40 C, res bcs
crossing).

The gain step is untrimmed: the figures above are the drawn core's, and no trim code or fuse sets
it.

The core's area is 80,614 um2 (363 x 222 um), the sign-off's area figure for jonra_core. The core
passes the kit's full DRC deck with no error and matches its schematic in LVS. The three sign-off
configurations, signoff/jonra.toml, signoff/jonra_rf.toml and signoff/jonra_core.toml, each end
SIGNOFF PASS.

### Blocker rejection and reverse isolation

The sp bench also prints, in each sign-off run, how much less high-gain gain four blocker bands get
than the UWB band: each band's figure is the band's least high-gain S21 over 3.1 to 4.8 GHz less
the most high-gain S21 in the blocker band, so a positive figure means less gain in the blocker
band. It prints the most S12 over 0.1 to 20 GHz in each range too, with its frequency. No row gates
these figures. They are from the sign-off's extracted sp runs at each corner, on both cards:

| configuration | corner | reject 0.70-0.96 GHz | reject 1.71-2.17 GHz | reject 2.40-2.4835 GHz | reject 5.15-5.85 GHz | S12 high gain, most (GHz) | S12 low gain, most (GHz) |
|---|---|---|---|---|---|---|---|
| baseband card | tt | +4.70 dB | +0.13 dB | -0.22 dB | +1.23 dB | -8.2 dB (11.4) | -6.4 dB (11.55) |
| baseband card | ss_hot | +5.21 dB | +0.90 dB | +0.47 dB | +1.50 dB | -8.9 dB (11.05) | -7.3 dB (11.1) |
| baseband card | ss_cold | +4.63 dB | +0.88 dB | +0.48 dB | +1.54 dB | -8.0 dB (11.2) | -6.2 dB (11.3) |
| baseband card | ff_cold | +5.17 dB | -0.03 dB | -0.45 dB | +1.09 dB | -7.7 dB (11.75) | -5.9 dB (11.9) |
| RF card | tt | +5.13 dB | +0.40 dB | +0.26 dB | -0.09 dB | -13.0 dB (12.05) | -11.6 dB (12.3) |
| RF card | ss_hot | +5.22 dB | +0.81 dB | +0.54 dB | -0.87 dB | -13.7 dB (11.75) | -12.6 dB (11.9) |
| RF card | ss_cold | +4.20 dB | +0.66 dB | +0.45 dB | -0.94 dB | -13.0 dB (11.8) | -11.6 dB (12.05) |
| RF card | ff_cold | +5.74 dB | +0.38 dB | +0.19 dB | +0.34 dB | -12.4 dB (12.3) | -10.8 dB (12.6) |

JONRA has little selectivity near the band: the 1.71 to 2.17 GHz and 2.4 GHz bands get at most
0.90 dB less gain than the band's least, and at tt and ff_cold on the baseband card up to 0.45 dB
more; the 5.15 to 5.85 GHz band gets from 0.94 dB more to 1.54 dB less. Only the 0.70 to 0.96 GHz
band is held down, by 4.2 to 5.7 dB. Rejection of the other blockers has to come from the filtering
ahead of JONRA.

In the band (3.1 to 4.8 GHz) S12 is at most -32 to -37 dB on both cards at every corner, where the
last revision reached -29 dB at 4.8 GHz. Out of the band S12 peaks near 11 to 12 GHz, at -5.9 to
-8.9 dB on the baseband card and -10.8 to -13.7 dB on the RF card. There high-gain S21 is about
-9 dB on the baseband card (-8.6 to -10.7 dB over the corners, read from the same runs' S-parameter
data), so the amplifier is passive and nearly reciprocal at that frequency, and K stays above 1.9 on
the baseband card. A rerun with Ccas back on VSS gave about -12 dB there, so the peak comes
with Ccas's path to VSSRF; it is recorded here and not mended.

### Wiring loss

`make wiring-loss` reruns the sign-off's own extracted sp run at ss_hot with the wiring capacitors
(the 222 C lines of the extracted netlist, 1.659 pF) deleted, device junctions kept, and then each
RF net's wiring alone deleted. Least high-gain S21 at ss_hot is 14.29 dB drawn and 17.12 dB bare:
the wiring costs 2.83 dB, against the second pass's budget of 1.0 dB, which is missed and open in
the pending list. The first signed-off core, one row with a shared channel, lost 2.9 dB with a
lighter low-gain network.

| net | wiring | S21 lost | | net | wiring | S21 lost |
|---|---|---|---|---|---|---|
| out2 | 46 fF | 0.97 dB | | vg1 | 85 fF | 0.52 dB |
| sh4 (in2 shunt's switch node) | 34 fF | 0.46 dB | | g5 | 18 fF | 0.34 dB |
| rfin | 50 fF | 0.31 dB | | in2 | 12 fF | 0.22 dB |
| lm_d | 82 fF | 0.14 dB | | sh2 | 11 fF | 0.13 dB |
| fb1 | 15 fF | 0.11 dB | | sh3 | 9 fF | 0.10 dB |
| lm_s | 35 fF | 0.09 dB | | sh1 | 6 fF | 0.07 dB |
| s5 | 70 fF | 0.06 dB | | fb | 2 fF | 0.04 dB |
| ls | 84 fF | 0.02 dB | | rfout | 51 fF | 0.01 dB |
| ld | 44 fF | -0.18 dB | | | | |

ld's wiring is part of the stage-1 load that Ld is tuned against: with it deleted, least high-gain
S21 falls by 0.18 dB. Much of this capacitance is inside the devices and is not wiring that a
floorplan can shorten: each 10 um finger pair couples about 1.5 fF from drain to source through its
contact strips (69 fF from lm_d to ls in M1, 29 fF from ld to lm_s in M2, 14 fF from out2 to vdd in
M4, in the extracted netlist), and each 30 um capacitor unit has 10 fF from its bottom plate to the
substrate (the in2 shunt's unit on sh4, Cc2's on out2). The nets that cost most per femtofarad are
out2, g5 and in2, about 0.02 dB each at ss_hot.

### Supply current

The specification gives the LNA a budget of about 7 mA, and the second pass aimed at 9 mA at tt. The
settled supply current is 10.22 mA at tt (12.26 mW, row power_hg). Stage 1 draws 4.14 mA, which
returns through Ls to VSSRF, stage 2 2.17 mA, the buffer 3.62 mA and the bias the rest, 0.29 mA
(device currents at the operating point of the sp bench on the schematic at tt, whose supply
current is the extracted core's 10.22 mA: capacitance-only extraction does not move DC). It is
1.2 mA under the first signed-off macro's 11.4 mA. With stage 2 and the buffer at 2.2 mA each the
core drew 8.85 mA, and high-gain S21 at ss_hot was 13.00 dB on the drawn core, on the limit; the
buffer's tail went back up to hold 1 dB of margin (14.29 dB now). M1's replica is a cascode of one
M1 finger and one M2 finger, so it sees M1's Vds, and ss_cold draws 0.886 of tt. The miss against
both budgets stays open in the project's pending list, and the project row supply_current_tt holds
the current at 10.53 mA.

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
corner and reruns each run folder under five netlistings (scripts/netlistings.sh). Worst of tt,
ss_hot, ss_cold and ff_cold, extracted core, at this revision; K is the least from 0.1 to 20 GHz,
at the frequency named, and every other figure is over 3.1 to 4.8 GHz:

| netlisting | S21_HG least | NF_HG most | S11_HG most | S11_LG most | K_HG least | K_LG least | S22_HG most |
|---|---|---|---|---|---|---|---|
| baseband, one instance a finger (signoff/jonra.toml) | 14.29 dB ss_hot | 3.85 dB ss_hot | -9.47 dB ff_cold | -9.36 dB ss_cold | 2.294 at 13 GHz, ff_cold | 1.953 at 13.1 GHz, ff_cold | -10.55 dB ss_cold |
| RF, one instance a finger | 15.68 dB ss_hot | 3.94 dB ss_hot | -8.83 dB ff_cold | -11.84 dB ff_cold | 1.323 at 6.2 GHz, ff_cold | 2.789 at 13.7 GHz, ff_cold | -12.37 dB ss_cold |
| baseband, groups of three | 16.35 dB ss_hot | 3.64 dB ss_hot | -8.95 dB ff_cold | -11.80 dB ss_cold | 1.294 at 9.35 GHz, ff_cold | 2.098 at 13.35 GHz, ff_cold | -12.50 dB ff_cold |
| RF, groups of three (signoff/jonra_rf.toml) | 16.50 dB ss_hot | 4.13 dB ss_hot | -8.09 dB ff_cold | -9.62 dB ss_cold | 1.250 at 6.45 GHz, ff_cold | 3.351 at 15.05 GHz, ff_cold | -12.59 dB ff_cold |
| RF, one instance a device | 14.36 dB ss_hot | 6.23 dB ss_hot | -9.23 dB ff_cold | -10.06 dB ss_hot | 2.835 at 5.55 GHz, ff_cold | 6.336 at 20 GHz, ff_cold | -13.20 dB ff_cold |

The per-corner table is in build/netlistings/ after the run. You should read it as follows:

- Every netlisting now holds the match, gain and stability: K_HG is 1.25 or more, S11 is -8.09 dB
  or lower in both ranges, and least high-gain S21 is 14.29 dB or more. The one figure over its
  limit is the noise figure of one instance a device (the last item). The input match is set by
  Ls, Lg, M1's own gate capacitance and Cex, a 97 fF capacitor (8 um cap_cmim) from vg1 to ls
  beside M1's gate-source capacitance, so it no longer rests on the outer gate fringe that the
  baseband card gives each one-finger instance and that grouped fingers and the RF card lack. The
  last revision's core was centred on that fringe and missed s11_hg, s11_lg and k_hg on the RF card
  in threes (-6.36 dB, -5.21 dB and 0.594).
- The two K dips of the last revision are lifted (*Design failures*, section *Stable and matched on
  every netlisting*). Near 0.8 GHz the supply lead resonated with the decap's undamped part; the
  whole decap now goes through the 4 ohm damping resistor, and K from 0.6 to 1 GHz stays above 4 on
  every netlisting. Near 6.5 GHz the buffer's output current, returning through the VSS lead, moved
  vss, and Ccas on vss put that on M2's gate; Ccas's bottom plate is now on VSSRF. High gain's least
  K still lies near 5.2 to 6.5 GHz on the RF netlistings, but at 1.25 or more; it lies between 5.5
  and 9.35 GHz on the baseband card in threes and near 12.7 to 13 GHz on the signed-off netlisting.
- One instance a device is still the RF card's harshest netlisting for noise: 40 ohm of rgo once on
  M1's gate gives 6.23 dB of noise figure at ss_hot. A 42-finger gate contacted at both ends of
  every finger has a distributed poly resistance near 0.5 ohm, so this figure overstates the drawn
  gate's resistance. The three-finger netlisting puts 14 instances' rgo in parallel on M1, about
  2.9 ohm.

### Corner crossings

Three corner crossings (ss at 125 C with res wcs, ff at -40 C with res bcs, ff at 1.08 V and 125 C)
were run on the extracted core of this revision (`make crossings`, recorded in *Corner crossings*):
every binding row holds at each. The least margins there are high-gain S21 13.99 dB at ss_hot_wcs,
0.99 dB inside its limit and 0.30 dB under the locked corners' least (14.29 dB at ss_hot), the step
11.10 to 12.70 dB, the high-gain noise figure 3.81 dB (ff_hot_low), and the idle output 82.0 uV
(ff_cold_bcs, the DC offset above). The two crossings that came within 0.4 dB of a limit in the
first cut stay project rows, s21_hg_ff_low_hot (14.19 dB) and gain_step_ss_hot_wcs (12.70 dB).

### Figures at 4 GHz by corner

These are the model's parameters, written by `make model-params` at this revision from runs of the
sp, noise and p1db benches on the extracted core at each corner (S21 and noise figure at 4 GHz,
input 1 dB point from the p1db bench's stepped tone), on the baseband card
(model/jonra_params_CORNER.svh, from signoff/jonra.toml):

| corner | S21, high / low gain | noise figure, high / low gain | input 1 dB point, high / low gain |
|---|---|---|---|
| tt | 18.28 / 6.23 dB | 2.29 / 5.10 dB | -25.4 / -17.5 dBm |
| ss_hot | 15.30 / 2.55 dB | 3.22 / 7.40 dB | -25.0 / -16.3 dBm |
| ss_cold | 18.84 / 5.67 dB | 1.77 / 4.39 dB | -27.9 / -18.5 dBm |
| ff_cold | 19.91 / 8.78 dB | 1.73 / 3.69 dB | -25.4 / -18.3 dBm |

On the RF card (model/jonra_params_rf_CORNER.svh, from the same benches in signoff/jonra_rf.toml):

| corner | S21, high / low gain | noise figure, high / low gain | input 1 dB point, high / low gain |
|---|---|---|---|
| tt | 20.43 / 8.87 dB | 2.37 / 4.86 dB | -27.1 / -19.5 dBm |
| ss_hot | 17.28 / 5.30 dB | 3.28 / 6.76 dB | -26.7 / -18.4 dBm |
| ss_cold | 20.72 / 8.68 dB | 1.83 / 3.92 dB | -29.6 / -20.8 dBm |
| ff_cold | 22.21 / 11.21 dB | 1.80 / 3.71 dB | -27.2 / -20.1 dBm |

The RF card gives about 2 dB more gain in high gain (1.9 to 2.3 dB) and 2.4 to 3.0 dB more in low
gain: its grouped fingers carry less gate fringe and Miller capacitance than the baseband card's
one-finger instances. Low gain's 1 dB point falls with its higher gain, to -20.8 dBm at ss_cold.

Low gain compresses 7.1 to 9.4 dB later than high gain on both cards: the shunt on in2 cuts most of
the step ahead of stage 2's input transistor, so M3 sees less swing in low gain than in high gain at
the same input, and the buffer's follower sets the low-gain 1 dB point. *JONRA low-gain compression*
(doc/) gives the node swings and the runs. The low-gain noise figure is higher than high gain's
because the in2 shunt attenuates ahead of stage 2's noise.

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

The parameter files, model/jonra_params_{tt,ss_hot,ss_cold,ff_cold}.svh for the baseband MOS card
and model/jonra_params_rf_{tt,ss_hot,ss_cold,ff_cold}.svh for the RF card, are generated by
`make model-params` and committed. Take the file of the card that your transistor-level runs use.
The model bench of each sign-off configuration compares the model, with its own card's file, with
the transistors on that card. The model's defaults come from their defines, so a missing file or
define stops the compile. CI never refits them: the model bench compares the committed model with the
transistors at each corner, so a slip in the circuit moves only the transistor side. The planted
fault switch_width, which leaves the in2 shunt's switch Msw2 at its former 20 um in the schematic
and the layout alike, moves low-gain S21 at 4 GHz 1.40 to 2.99 dB away from the committed model over
the corners in the sign-off run of this revision, and model_s21_lg catches it at every corner.

`make model-test` runs the model's self-checking Icarus bench (model/jonra_rnm_tb.sv) on every
corner's file and on a known-answer file. It checks each range's gain, the range step, the 1 dB point
in each range, the added noise against the noise-figure formula, and the NaN output for an unknown
RANGE or input, and fails on any unknown output where a known one is due. `make model-compression`
and `make model-two-tone` give the records that are too long for CI:

| figure, model, tt parameters | high gain | low gain | run |
|---|---|---|---|
| input 1 dB point, from the compression curve in 1 dB steps | -25.3 dBm | -17.6 dBm | `make model-compression` |
| input third-order intercept, two tones each 20 dB under the range's 1 dB point | -16.4 dBm | -8.5 dBm | `make model-two-tone` |

A tanh limiter's IIP3 follows from its 1 dB point alone (about 9 dB above it), so the two-tone
figures are the model's, not a measurement of the transistors. The two-tone run keeps the model's
noise off, because the third-order products sit about 58 dB under each tone.

## Curves

Each plot is drawn by `make plots` from the runs it names, at this revision, on the baseband card
(`signoff sim signoff/jonra.toml` at each corner, whose figures are the sign-off run's).

![S-parameters](s_parameters.png)

High-gain and low-gain S21 at tt, ss_hot and ff_cold, and S11 in both ranges at tt; the band is
shaded (sp bench, extracted core).

![Noise figure](noise_figure.png)

Noise figure over the band at the four corners in both ranges, from `.noise` with the source taken
at 290 K (noise bench, extracted core).

![Stability](stability.png)

Rollett K from 0.1 to 20 GHz in both ranges at tt and ff_cold (sp bench, extracted core). It stays
above 1.9 everywhere; its least lies near 13 GHz.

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
stage 2 with both low-gain shunts, the buffer, and the RANGE inverter; the inductor, vssrf,
feedback and RANGE pins leave from the top edge over their devices, and rfout leaves over Cout at
the right. Each RF capacitor sits in the row of 30 um slots under the devices it serves. vssrf is
Ccas's bottom plate alone, on one Metal5 wire up between M1's ring and M2's group and along the top
edge to its pin beside ls, with no substrate tie, so that it stays apart from vss. Below the RF
capacitors are the bias PMOS row, the bias nets' bars, the bias NMOS row beside the bias capacitors
and the damping resistor, and the decap bank in the bottom three rows and the last slot of the bias
row. vss and vdd meet two straps in one column: vdd's lands on the bank's top plates, and vss's
stops short of the bank, whose bottom plates reach vss only through the damping resistor.

## Blocks

The core holds four leaf blocks and the supply decap, 45.5 pF as 34 units of 30 um cap_cmim, all
in series with the 4 ohm damping resistor (half a square of rsil) from vdd to vss. Stage 1's devices
and the decap, with the reasons for their sizes (cells/jonra_stage1.sch and netlist/jonra_core.spice):

| device | size | connection and reason |
|---|---|---|
| M1 | 420 um, 42 fingers of 10 x 0.13 um | rfin through Cin on its gate (vg1), source on ls: gate capacitance for an input Q near 1; 4.14 mA at tt from the mirror (*Supply current*) |
| M2 | 180 um, 18 fingers of 10 x 0.13 um | the cascode, gate on vcas, from lm_s to ld: its Vgs leaves M1 100 mV or more over Vdsat at 1.08 V |
| Cin | 4.5 pF, four 27.5 um cap_cmim | rfin to vg1: DC block, large against the gate, so M1 sets the match |
| Cex | about 97 fF, 8 um cap_cmim | vg1 (top plate) to ls, beside M1's gate-source capacitance: with Lg and Ls it sets the input resonance, so the match no longer rests on the gate fringe that the MOS cards model differently |
| Ccas | 1.35 pF, 30 um cap_cmim | vcas to vssrf: the cascode gate's decoupling, on Ls's own ground; on vss, the output current's return through the VSS lead drove M2's gate |
| Cc1 | 0.2 pF, 11.5 um cap_cmim | ld to in2: with stage 2's input resistance a high-pass below the band, tuned out by Ld; at 12.5 um the 4 GHz step passed 14 dB at ss_cold |
| Rfb | 1.8 kohm, rppd 0.5 x 3.25 um | ld to Cfb and vg1, the R-C feedback: the real part for the match at 3.1 GHz |
| Cfb | 1.35 pF, 30 um cap_cmim | the feedback's DC block, small beside Rfb at 4 GHz |
| decap | 45.5 pF, 34 units of 30 um cap_cmim, through 4 ohm | vdd to vss: the whole bank damped holds K near the supply lead's resonance at about 0.75 GHz |

The bias and signal nodes sit at the following DC voltages at tt, 1.2 V and 27 C (the operating
point of the sign-off's extracted sp run at tt).

| node | block ports | nominal |
|---|---|---|
| vg1 | bias out, stage 1 in: M1's gate, through 10 kohm from its replica | 0.52 V |
| vcas | bias out, stage 1 in: cascode gate, one resistor drop below vdd | 1.04 V |
| vb2 | bias out, stage 2 in: PMOS load's gate, decoupled to vdd | 0.44 V |
| vb3 | bias out, buffer in: tail's gate | 0.55 V |
| vg3 | bias out, buffer in: follower's gate bias, one resistor drop below vdd | 1.06 V |
| lm_d | stage 1: M1's drain | 0.41 V |
| ld | stage 1: cascode drain | 1.13 V |
| in2, out2 | stage 2 in and out (one Vgs through Rf) | 0.65 V |
| s5 | buffer: the follower's source | 0.40 V |

M1's replica is a cascode: MR1, one finger of M1's geometry in M1's array, under MR2, one finger of
M2's geometry in M2's array, with its gate on vcas, so that MR1 sees M1's Vds.

Every signal-path and tail device keeps at least 51 mV of Vds over its saturation voltage at ss_hot
and ss_cold (`make headroom`, schematic operating point, which extraction does not move; the script
holds 50 mV). The least are the follower's tail M6 (51 mV at ss_cold, 55 mV at ss_hot), stage 2's
load M4 (70 mV at ss_hot) and M1 (100 mV at ss_cold), in the run of this revision.

## Open items

The project's pending list, printed by CI, holds what is not met: the supply current against the
budget of about 7 mA and the second pass's aim of 9 mA (current_budget), the wiring loss against its
1.0 dB budget (wiring_loss, 2.83 dB at ss_hot), the gain step at the band's edges against the aim of
10 to 14 dB (step_band_edges), and a script of the project's own for the LU.b and wide-line spacing
rules (the sign-off's DRC runs the kit's full deck, which holds them). The RF card's input match and
high-gain stability, open in the last revision, are met and have left the list. The power-down mode,
the LEF view and the model's pin behaviour with the power-down mode are later work.
