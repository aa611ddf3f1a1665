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
| real-number model | model/jonra_rnm.sv with one parameter file a corner | parameters by `make model-params` |
| datasheet, curves | doc/ | curves by `make plots` |

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked on chip; connect through the gate inductor Lg |
| RFOUT | output | RF output, 50 ohm, DC-blocked on chip |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | core ground |
| VSSRF | ground | return of the degeneration inductor Ls only; give it its own ground connection |
| IREF | input | 50 uA reference current into the pin |
| RANGE | input | 1.2 V CMOS level: high or open selects high gain, low selects low gain |

The drawn core has twelve pins on its edge: vdd, vss, iref, range, rfin, ls, lm_d, lm_s, ld, in2, fb
and rfout. You place the four inductors between them: Lg from RFIN to rfin (1.8 nH), Ls from ls to
VSSRF (0.775 nH), Lm from lm_d to lm_s (1.0 nH) and Ld from ld to VDD (6.3 nH). You must also join
fb to in2 beside the core, which closes stage 2's feedback loop. The two are separate pins only so
that the loop can be opened for a stability test. netlist/jonra_top.spice shows the connection.

## Modes

| RANGE | mode | gain at 4 GHz, tt | what changes |
|---|---|---|---|
| high, or open | high gain | 18.3 dB | the low-gain shunt on stage 2's output is open |
| low | low gain | 6.0 dB | the shunt (Rsh, 2.7 pF, the NMOS switch Msw) loads stage 2's output |

RANGE is a static control. A weak long-channel pull-up holds an open pin high, so an unconnected pin
gives high gain (high-gain S21 with the pin open is 14.5 dB least over the band at ss_hot, the same
as a driven pin). The low-gain shunt carries no DC current, so RANGE moves no bias point: the
output envelope comes within 0.5 dB of its final value at most 0.75 ns after a RANGE edge (row
range_settle below), and a tail of up to 0.3 dB then fades with a time constant near 10 ns. The gain step is untrimmed:
it is 11.8 to 12.3 dB over the corners, as drawn, with no trim.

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
its source. Source "extracted" means the transistor benches on the extracted core (capacitance only),
and "model" the real-number model against them. Unless the run column says otherwise, the figure
comes from the sign-off run of this revision, `signoff run signoff/jonra.toml`, through the bench
named. The mismatch row is 30 fixed-seed samples at ss_hot. The last column gives the same row on the
bare schematic (`signoff sim signoff/jonra.toml BENCH --schematic`, the leaf schematics with no wire
load), so that you can read the cost of the drawn core's wiring. The chain is centred on the
extracted core, so the bare schematic runs high on gain and on the step.

| row | limit | worst | corner | source, run | bare schematic |
|---|---|---|---|---|---|
| s21_hg: high-gain S21, least over the band | at least 13 dB | 14.45 dB | ss_hot | extracted, sp | 18.19 dB |
| nf_hg: high-gain noise figure, most over the band | at most 5 dB | 2.97 dB | ss_hot | extracted, noise | 2.94 dB |
| s11_hg: high-gain S11, most over the band | at most -7 dB | -8.40 dB | ff_cold | extracted, sp | -8.43 dB |
| s11_lg: low-gain S11, most over the band | at most -7 dB | -8.60 dB | ff_cold | extracted, sp | -7.16 dB |
| gain_step: step at 4 GHz, untrimmed | 10 to 14 dB | 11.83 to 12.27 dB | ff_cold, tt | extracted, sp | 15.15 to 15.95 dB |
| s21_hg_mismatch: S21 at 4 GHz, 30 samples | at least 12 dB | 15.56 dB | ss_hot | extracted, sp | 18.73 dB |
| power_hg: supply power, high gain, settled | at most 16 mW (tt) | 13.68 mW | tt | extracted, op | 13.68 mW |
| k_hg, k_lg: Rollett K, 0.1 to 20 GHz | above 1 | 1.339, 3.23 | ff_cold | extracted, sp | 1.249, 2.69 |
| delta_hg, delta_lg: abs(delta), 0.1 to 20 GHz | below 1 | 0.948 | ff_cold | extracted, sp | 0.946 |
| function_tt: transient gain, -40 dBm at 4 GHz | at least 13 dB (tt) | 18.15 dB | tt | extracted, tran | 21.70 dB |
| function: the same at every corner | at least 13 dB | 15.75 dB | ss_hot | extracted, tran | 19.00 dB |
| loop_pm_hg, loop_pm_lg: stage-2 loop phase margin | at least 45 deg | 89.3, 60.1 deg | tt | extracted, loop | 92.8, 58.5 deg |
| idle_hg, idle_lg: RFOUT RMS with no input, settled | at most 100 uV | 0.0013 uV | ss_cold | extracted, op | 0.0011 uV |
| model_s21_hg: model against transistors, 4 GHz | at most 1 dB | 0.059 dB | ss_cold | model, model | |
| model_s21_lg: the same in low gain | at most 1 dB | 0.108 dB | ss_cold | model, model | |
| p1db_lg (stretch, tt): low-gain input 1 dB point | at least -20 dBm | -27.9 dBm, missed | tt | extracted, p1db | -28.0 dBm |
| s22_hg (stretch, tt): high-gain S22, most over the band | at most -10 dB | -10.33 dB | tt | extracted, sp | -12.98 dB |
| range_settle (stretch): output within 0.5 dB after a RANGE edge | at most 993.6 ns | 0.75 ns | ss_hot | extracted, settle | |
| supply_current (project): at the sp operating point | 7 to 13 mA | 9.63 to 12.74 mA | ss_cold, ff_cold | extracted, sp | |
| supply_current_tt (project) | at most 11.5 mA (tt) | 11.40 mA | tt | extracted, sp | |
| range_open (project): high-gain S21, RANGE pin open | at least 13 dB | 14.45 dB | ss_hot | extracted, range_open | |
| s21_hg_ff_low_hot (project): S21 at ff, 1.08 V, 125 C | at least 13 dB | 14.52 dB | ff_cold at 1.08 V, 125 C | extracted, sp | 18.32 dB |
| gain_step_ss_hot_wcs (project): step at ss, 125 C, res wcs | 10 to 14 dB | 11.71 dB | ss_cold at 125 C | extracted, sp | 15.16 dB |
| gate_conductance (project): conductance into rfin, least, 0.1 to 20 GHz | above 0 | 0.35 mS | ff_cold | extracted, stage (`signoff run signoff/jonra_core.toml`) | |
| area (project): the core's area | at most 116,000 um2 | 101,272 um2 | | layout, `signoff run signoff/jonra_core.toml` | |

The noise figure comes from ngspice's `.noise` analysis, with the 50 ohm source taken at 290 K
whatever the corner's temperature. M1's gate resistance is in no netlist: the transistor model
carries none and capacitance-only extraction adds none. M1's 42 fingers of 10 um are contacted at
both ends in the layout, which puts the gate resistance near 1 ohm and costs an estimated 0.1 dB of
noise figure or less on top of the figures above.

The gain step is untrimmed: the figures above are the drawn core's, and no trim code or fuse sets
it.

The core's area is 101,272 um2 (834 x 121 um), the sign-off's area figure for jonra_core. The core
passes the kit's full DRC deck with no error and matches its schematic in LVS. Both sign-off
configurations, signoff/jonra.toml and signoff/jonra_core.toml, end SIGNOFF PASS; the stretch row
p1db_lg is missed and gates nothing.

The specification gives the LNA a budget of about 7 mA. The settled supply current is 11.4 mA at tt
(13.7 mW): stage 1 draws about 5.2 mA, stage 2 and the buffer about 3 mA each, and the bias about
0.25 mA. This is over the budget. The plan puts the floor for 13 dB of high-gain S21 at slow-hot near
8.5 to 9 mA, and the drawn core's wiring costs 3.7 dB of high-gain gain at ss_hot against the bare
schematic, which stage 2's and the buffer's current buy back. The miss stays open in the project's
pending list, and the project row supply_current_tt holds the current at 11.5 mA.

The power and idle rows are read over the last 20 ns of a 1 us run from a supply ramp. M1's bias
starts through the 10 kohm gate resistor and the 4.5 pF input DC block, so the supply current comes
within 0.5 % of its final value about 510 ns after the ramp starts at tt and 650 ns at ss_cold (the
op bench's supply current on the extracted core, written out once outside CI).

Three corner crossings (ss at 125 C with res wcs, ff at -40 C with res bcs, ff at 1.08 V and 125 C)
were run once on the extracted core (`make crossings`); every binding row holds at each, and the two
that came within 0.4 dB of a limit are the project rows s21_hg_ff_low_hot and gain_step_ss_hot_wcs.

### Figures at 4 GHz by corner

These are the model's parameters, written by `make model-params` from runs of the sp, noise and
p1db benches on the extracted core at each corner (S21 and noise figure at 4 GHz, input 1 dB point
from the p1db bench's stepped tone).

| corner | S21, high / low gain | noise figure, high / low gain | input 1 dB point, high / low gain |
|---|---|---|---|
| tt | 18.25 / 5.98 dB | 1.78 / 2.66 dB | -25.2 / -27.9 dBm |
| ss_hot | 15.84 / 3.93 dB | 2.56 / 4.06 dB | -25.1 / -27.0 dBm |
| ss_cold | 18.38 / 6.12 dB | 1.42 / 2.15 dB | -27.1 / -30.2 dBm |
| ff_cold | 19.58 / 7.75 dB | 1.32 / 1.83 dB | -25.0 / -27.8 dBm |

Low gain compresses at a lower input than high gain: stage 1's gain rises by 3.5 dB in low gain,
and stage 2's input transistor, with less feedback around it, compresses first. *JONRA low-gain
compression* (doc/) gives the run, three attempts at a mend, and why the stretch row p1db_lg stays
open.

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

The parameter files, model/jonra_params_{tt,ss_hot,ss_cold,ff_cold}.svh, are generated by
`make model-params` and committed. The model's defaults come from their defines, so a missing file or
define stops the compile. CI never refits them: the model bench compares the committed model with the
transistors at each corner, so a slip in the circuit moves only the transistor side. The planted
fault switch_width, which halves the low-gain switch in the schematic and the layout alike, raises
low-gain S21 by 2.3 dB at tt, and model_s21_lg catches it.

`make model-test` runs the model's self-checking Icarus bench (model/jonra_rnm_tb.sv) on every
corner's file and on a known-answer file. It checks each range's gain, the range step, the 1 dB point
in each range, the added noise against the noise-figure formula, and the NaN output for an unknown
RANGE or input, and fails on any unknown output where a known one is due. `make model-compression`
and `make model-two-tone` give the records that are too long for CI:

| figure, model, tt parameters | high gain | low gain | run |
|---|---|---|---|
| input 1 dB point, from the compression curve | -25.1 dBm | -27.9 dBm | `make model-compression` |
| input third-order intercept, two tones each 20 dB under the range's 1 dB point | -16.2 dBm | -18.9 dBm | `make model-two-tone` |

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

The drawn core (build/gds/jonra_core.gds from `make layout`). The transistor and resistor row runs
along the top in signal order, from M1 on the left through stage 2 and the buffer to the bias
mirrors, above a channel of Metal4 tracks; the coupling and bias capacitors sit below their devices
and the decap array fills the right.

## Blocks

The core holds four leaf blocks and the supply decap (13.5 pF plain and 32 pF in series with 4 ohm,
as 34 units of 30 um cap_cmim). Their bias and signal nodes sit at the following DC voltages at tt,
1.2 V and 27 C (sp bench operating point).

| node | block ports | nominal |
|---|---|---|
| vg1 | bias out, stage 1 in: M1's gate, through 10 kohm from its replica | 0.54 V |
| vcas | bias out, stage 1 in: cascode gate, one resistor drop below vdd | 1.04 V |
| vb2 | bias out, stage 2 in: PMOS load's gate, decoupled to vdd | 0.44 V |
| vb3 | bias out, buffer in: tail's gate | 0.55 V |
| vg3 | bias out, buffer in: follower's gate bias, one resistor drop below vdd | 1.06 V |
| lm_d | stage 1: M1's drain | 0.39 V |
| ld | stage 1: cascode drain | 1.11 V |
| in2, out2 | stage 2 in and out (one Vgs through Rf) | 0.64 V |

Every signal-path and tail device keeps at least 75 mV of Vds over its saturation voltage at ss_hot
and ss_cold (`make headroom`, schematic operating point, which extraction does not move).

## Open items

The project's pending list, printed by CI, holds what is not met: the stretch row p1db_lg, the supply
current against the budget of about 7 mA, a script of the project's own for the LU.b and wide-line
spacing rules (the sign-off's DRC runs the kit's full deck, which holds them), and the layout
matching of M1's replica, which is not common-centroid with M1.
