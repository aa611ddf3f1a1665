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
| VSSRF | ground | return of the degeneration inductor Ls only; give it its own ground connection |
| IREF | input | 50 uA reference current into the pin |
| RANGE | input | 1.2 V CMOS level: high or open selects high gain, low selects low gain |

The drawn core has twelve pins on its edge: vdd, vss, iref, range, rfin, ls, lm_d, lm_s, ld, in2, fb
and rfout. rfin and iref leave on the left edge, every other pin on the top edge, over the devices it serves.
You place the four inductors between them: Lg from RFIN to rfin (1.8 nH), Ls from ls to
VSSRF (0.775 nH), Lm from lm_d to lm_s (1.0 nH) and Ld from ld to VDD (6.3 nH). You must also join
fb to in2 beside the core, which closes stage 2's feedback loop. The two are separate pins only so
that the loop can be opened for a stability test. netlist/jonra_top.spice shows the connection.

## Modes

| RANGE | mode | gain at 4 GHz, tt | what changes |
|---|---|---|---|
| high, or open | high gain | 18.5 dB | both low-gain shunts are open |
| low | low gain | 6.6 dB | a shunt on stage 2's input (Rsh2, 9 ohm; 1.35 pF; the switch Msw2) cuts the signal ahead of M3, and a shunt on its output (Rsh; 0.16 pF; the switch Msw) loads out2 |

RANGE is a static control. A weak long-channel pull-up holds an open pin high, so an unconnected pin
gives high gain (high-gain S21 with the pin open is 14.38 dB least over the band at ss_hot, the same
as a driven pin). Both switches have their sources at VSS and the full supply on their gates, and
neither shunt carries DC current, so RANGE moves no bias point: the output envelope comes within
0.5 dB of its final value at most 1.75 ns after a RANGE edge (row range_settle below). The gain step
is untrimmed: it is 10.6 to 13.5 dB at 4 GHz over the corners, as drawn, with no trim. Across the
band it tilts, 10.2 to 10.4 dB at 3.1 GHz and 13.9 to 17.1 dB at 4.8 GHz, because both shunts cut
through capacitors (open item step_band_edges).

Low gain is the range for strong nearby transmitters, and it compresses later than high gain: the
input 1 dB point is -17.6 dBm or higher in low gain at every corner, at least 7.2 dB above high
gain's (p1db bench, extracted core).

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
fixed-seed samples at ss_hot. The last column gives the same row on the bare schematic
(`signoff sim signoff/jonra.toml BENCH --corner X --schematic` at each corner, the leaf schematics
with no wire load, baseband card), so that you can read the cost of the drawn core's wiring. The
chain is centred on the extracted core, so the bare schematic runs high on gain, and at ff_cold its
K falls to 1.05: the schematic alone is not the product. The project's own rows run in the
baseband configuration only.

| row | limit | baseband card, worst | RF card, worst | source, run | bare schematic |
|---|---|---|---|---|---|
| s21_hg: high-gain S21, least over the band | at least 13 dB | 14.37 dB ss_hot | 17.12 dB ss_hot | extracted, sp | 17.78 dB |
| nf_hg: high-gain noise figure, most over the band | at most 5 dB | 3.43 dB ss_hot | 3.89 dB ss_hot | extracted, noise | 3.38 dB |
| s11_hg: high-gain S11, most over the band | at most -7 dB | -8.30 dB ff_cold | -6.36 dB ff_cold, missed | extracted, sp | -8.33 dB |
| s11_lg: low-gain S11, most over the band | at most -7 dB | -10.38 dB ss_cold | -5.21 dB ss_cold, missed | extracted, sp | -7.56 dB |
| gain_step: step at 4 GHz, untrimmed | 10 to 14 dB | 10.64 to 13.51 dB ff_cold, ss_cold | 10.24 to 12.76 dB ff_cold, ss_cold | extracted, sp | 10.96 to 13.18 dB |
| s21_hg_mismatch: S21 at 4 GHz, 30 samples | at least 12 dB | 15.88 dB ss_hot | 17.76 dB ss_hot | extracted, sp | |
| power_hg: supply power, high gain, settled | at most 16 mW (tt) | 12.28 mW tt | 12.28 mW tt | extracted, op | |
| k_hg, k_lg: Rollett K, 0.1 to 20 GHz | above 1 | 1.288, 3.41 ff_cold | 0.594 at 0.8 GHz, missed; 2.81 ff_cold | extracted, sp | 1.053, 3.96 |
| delta_hg, delta_lg: abs(delta), 0.1 to 20 GHz | below 1 | 0.787 ff_cold | 0.882, 0.756 ff_cold | extracted, sp | |
| function_tt: transient gain, -40 dBm at 4 GHz | at least 13 dB (tt) | 18.45 dB tt | 20.78 dB tt | extracted, tran | |
| function: the same at every corner | at least 13 dB | 15.94 dB ss_hot | 17.94 dB ss_hot | extracted, tran | |
| loop_pm_hg, loop_pm_lg: stage-2 loop phase margin | at least 45 deg | 88.9, 84.7 deg tt, ff_cold | 63.6, 84.2 deg ff_cold | extracted, loop | |
| idle_hg, idle_lg: RFOUT RMS with no input, settled | at most 100 uV | 70.5 uV ff_cold | 70.5 uV ff_cold | extracted, op | |
| model_s21_hg: model against transistors, 4 GHz | at most 1 dB | 0.064 dB ss_cold | 0.102 dB ss_cold | model, model | |
| model_s21_lg: the same in low gain | at most 1 dB | 0.010 dB ss_hot | 0.006 dB ss_hot | model, model | |
| p1db_lg (stretch, tt): low-gain input 1 dB point | at least -20 dBm | -16.63 dBm tt | -19.11 dBm tt | extracted, p1db | |
| s22_hg (stretch, tt): high-gain S22, most over the band | at most -10 dB | -10.14 dB tt | -12.97 dB tt | extracted, sp | -14.76 dB |
| range_settle (stretch): output within 0.5 dB after a RANGE edge | at most 993.6 ns | 1.75 ns ss_hot | 1.5 ns ss_cold | extracted, settle | |
| supply_current (project): at the sp operating point | 7 to 13 mA | 9.07 to 11.29 mA ss_cold, ff_cold | | extracted, sp | 9.07 to 11.29 mA |
| supply_current_tt (project) | at most 10.53 mA (tt) | 10.23 mA tt | | extracted, sp | 10.23 mA |
| p1db_lg_corners (project): low-gain input 1 dB point | at least -20 dBm | -17.54 dBm ff_cold | | extracted, p1db | |
| p1db_lg_over_hg (project): low gain's 1 dB point less high gain's | at least 6 dB | 7.22 dB ff_cold | | extracted, p1db | |
| range_open (project): high-gain S21, RANGE pin open | at least 13 dB | 14.38 dB ss_hot | | extracted, range_open | |
| s21_hg_ff_low_hot (project): S21 at ff, 1.08 V, 125 C | at least 13 dB | 14.55 dB, ff_cold at 1.08 V, 125 C | | extracted, sp | |
| gain_step_ss_hot_wcs (project): step at ss, 125 C, res wcs | 10 to 14 dB | 13.08 dB, ss_cold at 125 C | | extracted, sp | |
| gate_conductance (project): conductance into rfin, least, 0.1 to 20 GHz | above 0 | 0.340 mS ff_cold | | extracted, stage (`signoff run signoff/jonra_core.toml`) | |
| area (project): the core's area | at most 84,600 um2 | 80,614 um2 | | layout, `signoff run signoff/jonra_core.toml` | |

On the RF card the core misses three locked rows: s11_hg (-6.36 dB at ff_cold, -6.92 dB at tt,
-6.91 dB at ss_cold), s11_lg (-5.21 to -6.27 dB at every corner) and k_hg (0.594 at ff_cold near
0.8 GHz, 0.898 at tt and 0.873 at ss_cold near 6.5 GHz). They are open in the project's pending
list. *Device models* gives their cause. Every other locked row holds on both cards. The RF card's
p1db_lg is -20.10 dBm at ff_cold, outside the project row p1db_lg_corners, which the RF
configuration does not run (the model's parameter runs, `make model-params`).

The noise figure comes from ngspice's `.noise` analysis, with the 50 ohm source taken at 290 K
whatever the corner's temperature. M1's gate resistance is in no extracted netlist: the baseband
transistor model carries none and capacitance-only extraction adds none. M1's 42 fingers of 10 um are
contacted at both ends in the layout, which puts the distributed poly resistance near 0.5 ohm and
costs an estimated 0.1 dB of noise figure or less on top of the figures above. The kit's RF card
carries its own gate resistance; see *Device models* below.

The idle rows read the RMS of RFOUT over the last 20 ns of a 1 us run from a supply ramp, with no
input, on the baseband card, and over the last 20 ns of 300 ns from the operating point on the RF
card. The supply current has settled by then (it moves 0.002 % or less between the last two 20 ns
windows at every corner), and what remains at RFOUT is DC, not oscillation: the 415 ohm output shunt
ties RFOUT to the core's VSS, which sits about 1 mV above the bench's ground through the VSS lead,
and the 50 ohm load divides that to 54 to 71 uV over the corners (82 uV at the ff, -40 C, res bcs
crossing).

The gain step is untrimmed: the figures above are the drawn core's, and no trim code or fuse sets
it.

The core's area is 80,614 um2 (363 x 222 um), the sign-off's area figure for jonra_core. The core
passes the kit's full DRC deck with no error and matches its schematic in LVS. The sign-off
configurations signoff/jonra.toml and signoff/jonra_core.toml end SIGNOFF PASS, and
signoff/jonra_rf.toml ends SIGNOFF OPEN with the three rows above missed; every stretch row is met
on both cards.

### Wiring loss

`make wiring-loss` reruns the sign-off's own extracted sp run at ss_hot with the wiring capacitors
(the 204 C lines of the extracted netlist, 1.56 pF) deleted, device junctions kept, and then each RF
net's wiring alone deleted. Least high-gain S21 at ss_hot is 14.37 dB drawn and 16.96 dB bare: the
wiring costs 2.6 dB, against the second pass's budget of 1.0 dB, which is missed and open in the
pending list. The first signed-off core, one row with a shared channel, lost 2.9 dB with a lighter
low-gain network.

| net | wiring | S21 lost | | net | wiring | S21 lost |
|---|---|---|---|---|---|---|
| out2 | 46 fF | 0.84 dB | | sh4 (in2 shunt's switch node) | 34 fF | 0.42 dB |
| vg1 | 80 fF | 0.32 dB | | g5 | 18 fF | 0.30 dB |
| ld | 45 fF | 0.28 dB | | in2 | 13 fF | 0.20 dB |
| lm_d | 81 fF | 0.20 dB | | sh2 | 11 fF | 0.12 dB |
| lm_s | 35 fF | 0.11 dB | | rfin | 50 fF | 0.11 dB |
| sh3 | 9 fF | 0.09 dB | | ls | 81 fF | 0.08 dB |
| sh1 | 6 fF | 0.06 dB | | fb1 | 15 fF | 0.05 dB |
| s5 | 70 fF | 0.05 dB | | fb, rfout | 2, 51 fF | 0.04, 0.02 dB |

Much of this capacitance is inside the devices and is not wiring that a floorplan can shorten: each
10 um finger pair couples 1.5 fF from drain to source through its contact strips (65 fF from lm_d to
ls in M1, 28 fF from ld to lm_s in M2, 10 fF from out2 to vdd in M4), and each 30 um capacitor unit
has 10 fF from its bottom plate to the substrate (the in2 shunt's unit on sh4, Cc2's on out2). The
nets that cost most per femtofarad are out2, g5 and in2, about 0.02 dB each at ss_hot.

### Supply current

The specification gives the LNA a budget of about 7 mA, and the second pass aimed at 9 mA at tt. The
settled supply current is 10.23 mA at tt (12.3 mW): stage 1 draws 4.16 mA and the bias 0.29 mA from
VDD (op probes on the schematic at tt), stage 2 about 2.2 mA, and the buffer the rest, about 3.5 mA. It is 1.2 mA under the first signed-off macro's 11.4 mA. With stage 2 and the buffer
at 2.2 mA each the core drew 8.85 mA, and high-gain S21 at ss_hot was 13.00 dB on the drawn core, on
the limit; the buffer's tail went back up to hold 1 dB of margin (14.37 dB now). M1's replica is a cascode of one M1 finger and one M2 finger, so it sees M1's Vds, and ss_cold
draws 0.886 of tt. The miss against both budgets stays open in the project's pending list, and the
project row supply_current_tt holds the current at 10.53 mA.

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
ss_hot, ss_cold and ff_cold, extracted core, at revision fa2a159, whose circuit, layout and benches
are this revision's:

| netlisting | S21_HG least | NF_HG most | S11_HG most | S11_LG most | K_HG least | S22_HG most |
|---|---|---|---|---|---|---|
| baseband, one instance a finger (signoff/jonra.toml) | 14.37 dB ss_hot | 3.43 dB ss_hot | -8.30 dB ff_cold | -10.38 dB ss_cold | 1.288 at 6.1 GHz, ff_cold | -9.28 dB ss_cold |
| RF, one instance a finger | 16.46 dB ss_hot | 3.63 dB ss_hot | -6.99 dB ff_cold | -6.51 dB ss_hot | 0.794 at 6.7 GHz, ff_cold | -10.68 dB ss_cold |
| baseband, groups of three | 17.13 dB ss_hot | 3.34 dB ss_hot | -6.84 dB ff_cold | -6.69 dB ss_cold | 0.845 at 0.8 GHz, ff_cold | -10.57 dB ss_cold |
| RF, groups of three (signoff/jonra_rf.toml) | 17.12 dB ss_hot | 3.89 dB ss_hot | -6.36 dB ff_cold | -5.21 dB ss_cold | 0.594 at 0.8 GHz, ff_cold | -12.15 dB ff_cold |
| RF, one instance a device | 13.83 dB ss_hot | 6.24 dB ss_hot | -8.82 dB ss_hot | -6.36 dB ss_hot | 0.575 at 0.8 GHz, ff_cold | -12.99 dB ff_cold |

Low-gain K stays at 2.8 or more on every netlisting. The per-corner table is in build/netlistings/
after the run. You should read it as follows:

- The core as drawn is centred on the baseband card's fringe. Once M1's fringe is gone, on either
  card in groups of fingers or on the RF card finger by finger, high-gain K falls below 1 and
  low-gain S11 rises above -7 dB; high-gain S11 does too on every such netlisting but one instance a
  device, which gives -8.82 dB. The RF configuration misses s11_hg, s11_lg and k_hg (see
  *Performance* and the pending list); every other locked row holds on it.
- K dips in two places. Near 5.3 to 6.7 GHz lies high gain's least K at most corners of the four
  netlistings of one-finger and three-finger instances, where the reverse path through Rfb and Cfb
  meets gain above the band. Near 0.8 GHz at ff_cold it dips once
  M1's fringe is gone, where the chain still has about 17 dB of gain and the output reflects almost
  all power.
- One instance a device is the RF card's harshest netlisting for noise: 40 ohm of rgo on M1's gate
  gives 6.24 dB of noise figure at ss_hot. A 42-finger gate contacted at both ends of every finger
  has a distributed poly resistance near 0.5 ohm, so this figure overstates the drawn gate's
  resistance. The three-finger netlisting puts 14 instances' rgo in parallel on M1, about 2.9 ohm.

### Corner crossings

Three corner crossings (ss at 125 C with res wcs, ff at -40 C with res bcs, ff at 1.08 V and 125 C)
were run once on the extracted core (`make crossings`, recorded in *Corner crossings*): every
binding row holds at each. The least margins there are high-gain S21 14.42 dB (ss_hot_wcs), the step
10.55 to 13.08 dB, and the idle output 82 uV (ff_cold_bcs, the DC offset above). The two crossings
that came within 0.4 dB of a limit in the first cut stay project rows, s21_hg_ff_low_hot and
gain_step_ss_hot_wcs.

### Figures at 4 GHz by corner

These are the model's parameters, written by `make model-params` from runs of the sp, noise and
p1db benches on the extracted core at each corner (S21 and noise figure at 4 GHz, input 1 dB point
from the p1db bench's stepped tone).

| corner | S21, high / low gain | noise figure, high / low gain | input 1 dB point, high / low gain |
|---|---|---|---|
| tt | 18.55 / 6.56 dB | 2.00 / 4.73 dB | -25.1 / -16.6 dBm |
| ss_hot | 16.02 / 2.99 dB | 2.80 / 6.93 dB | -25.2 / -15.5 dBm |
| ss_cold | 18.95 / 5.44 dB | 1.53 / 4.33 dB | -27.4 / -17.4 dBm |
| ff_cold | 19.94 / 9.30 dB | 1.50 / 3.27 dB | -24.8 / -17.5 dBm |

On the RF card (model/jonra_params_rf_CORNER.svh, from the same benches in signoff/jonra_rf.toml):

| corner | S21, high / low gain | noise figure, high / low gain | input 1 dB point, high / low gain |
|---|---|---|---|
| tt | 20.86 / 9.39 dB | 2.24 / 4.49 dB | -27.2 / -19.1 dBm |
| ss_hot | 18.01 / 5.61 dB | 3.10 / 6.49 dB | -27.1 / -17.7 dBm |
| ss_cold | 21.15 / 8.39 dB | 1.73 / 3.98 dB | -29.5 / -20.0 dBm |
| ff_cold | 22.49 / 12.25 dB | 1.70 / 3.16 dB | -27.0 / -20.1 dBm |

The RF card gives 2 to 3 dB more gain in both ranges: its grouped fingers carry less gate fringe and
Miller capacitance than the baseband card's one-finger instances. Low gain's 1 dB point falls with
its higher gain, to -20.1 dBm at ff_cold.

Low gain compresses 7.2 to 10.0 dB later than high gain: the shunt on in2 cuts most of the step
ahead of stage 2's input transistor, so M3 sees less swing in low gain than in high gain at the same
input, and the buffer's follower sets the low-gain 1 dB point. *JONRA low-gain compression* (doc/)
gives the node swings and the runs. The low-gain noise figure is higher than high gain's because the
in2 shunt attenuates ahead of stage 2's noise.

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
and the layout alike, moves low-gain S21 at 4 GHz 1.3 to 3.0 dB away from the committed model over
the corners, and model_s21_lg catches it at every corner.

`make model-test` runs the model's self-checking Icarus bench (model/jonra_rnm_tb.sv) on every
corner's file and on a known-answer file. It checks each range's gain, the range step, the 1 dB point
in each range, the added noise against the noise-figure formula, and the NaN output for an unknown
RANGE or input, and fails on any unknown output where a known one is due. `make model-compression`
and `make model-two-tone` give the records that are too long for CI:

| figure, model, tt parameters | high gain | low gain | run |
|---|---|---|---|
| input 1 dB point, from the compression curve in 1 dB steps | -24.9 dBm | -17.1 dBm | `make model-compression` |
| input third-order intercept, two tones each 20 dB under the range's 1 dB point | -16.1 dBm | -7.6 dBm | `make model-two-tone` |

A tanh limiter's IIP3 follows from its 1 dB point alone (about 9 dB above it), so the two-tone
figures are the model's, not a measurement of the transistors. The two-tone run keeps the model's
noise off, because the third-order products sit about 58 dB under each tone.

## Curves

Each plot is drawn by `make plots` from the runs it names.

![S-parameters](s_parameters.png)

High-gain and low-gain S21 at the corners, and S11 at tt; the band is shaded (sp bench, extracted
core).

![Noise figure](noise_figure.png)

Noise figure over the band at the four corners in both ranges, from `.noise` with the source taken
at 290 K (noise bench, extracted core).

![Stability](stability.png)

Rollett K from 0.1 to 20 GHz in both ranges (sp bench, extracted core).

![Compression](compression.png)

Output against input power at 4 GHz in both ranges, from the real-number model with the tt
parameters (`make model-compression`).

![RANGE settling](range_settle.png)

The output envelope of a -40 dBm, 4 GHz tone after a RANGE edge in each direction, with the 0.5 dB
band (settle bench at tt, extracted core).

![Layout](layout.png)

The drawn core (build/gds/jonra_core.gds from `make layout`), 363 x 222 um. The RF line runs along
the top in signal order: rfin enters Cin at the left edge, M1 sits in its substrate ring with its
replica finger and dummies, then M2 with its replica, stage 2 with both low-gain shunts, the buffer,
and the RANGE inverter; the inductor, feedback and RANGE pins leave from the top edge over their
devices, and rfout leaves over Cout at the right. Each RF capacitor sits in the row of 30 um slots
under the devices it serves. Below them are the bias PMOS row, the bias nets' bars, the bias NMOS row
beside the bias capacitors, and the decap bank in the bottom three rows; vss and vdd drop to the
decap in one column.

## Blocks

The core holds four leaf blocks and the supply decap (13.5 pF plain and 32 pF in series with 4 ohm,
as 34 units of 30 um cap_cmim). Their bias and signal nodes sit at the following DC voltages at tt,
1.2 V and 27 C (sp bench operating point, extracted core).

| node | block ports | nominal |
|---|---|---|
| vg1 | bias out, stage 1 in: M1's gate, through 10 kohm from its replica | 0.52 V |
| vcas | bias out, stage 1 in: cascode gate, one resistor drop below vdd | 1.04 V |
| vb2 | bias out, stage 2 in: PMOS load's gate, decoupled to vdd | 0.44 V |
| vb3 | bias out, buffer in: tail's gate | 0.55 V |
| vg3 | bias out, buffer in: follower's gate bias, one resistor drop below vdd | 1.06 V |
| lm_d | stage 1: M1's drain | 0.42 V |
| ld | stage 1: cascode drain | 1.13 V |
| in2, out2 | stage 2 in and out (one Vgs through Rf) | 0.65 V |
| s5 | buffer: the follower's source | 0.40 V |

M1's replica is a cascode: MR1, one finger of M1's geometry in M1's array, under MR2, one finger of
M2's geometry in M2's array, with its gate on vcas, so that MR1 sees M1's Vds.

Every signal-path and tail device keeps at least 51 mV of Vds over its saturation voltage at ss_hot
and ss_cold (`make headroom`, schematic operating point, which extraction does not move; the script
holds 50 mV). The least are the follower's tail M6 (51 mV at ss_cold, 55 mV at ss_hot), stage 2's
load M4 (70 mV at ss_hot) and M1 (103 mV at ss_cold).

## Open items

The project's pending list, printed by CI, holds what is not met: the RF card's input match in
both ranges and its high-gain stability (s11_hg, s11_lg and k_hg of signoff/jonra_rf.toml), the
supply current against the budget of about 7 mA and the second pass's aim of 9 mA (current_budget),
the wiring loss against its 1.0 dB budget (wiring_loss), the gain step at the band's edges against
the aim of 10 to 14 dB (step_band_edges), and a script of the project's own for the LU.b and
wide-line spacing rules (the sign-off's DRC runs the kit's full deck, which holds them). The
power-down mode, the LEF view and the model's pin behaviour with the power-down mode are later work.
