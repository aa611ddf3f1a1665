# JONRA datasheet

JONRA is a two-range wideband low-noise amplifier for the 3.1 to 4.8 GHz UWB band, built on the
sg13_lv MOS devices of IHP SG13G2 and supplied from 1.08 to 1.32 V over -40 to 125 C. A
source-degenerated cascode, whose common-source device and cascode are joined through an interstage
inductor, drives a resistive-feedback second stage and a source-follower output buffer. The static
RANGE pin selects high gain for sensitivity or low gain, about 12 dB lower, for nearby strong
transmitters. The four inductors are off-core lumped parts with a Q of 10 at 4 GHz.

The core is a hard macro of 834 x 121 um (101,272 um2, the sign-off's area figure), drawn by a Magic
script from the kit's device generators. It passes the kit's full DRC deck with no error and matches
its schematic in LVS. Every figure on this page is from the extracted core (capacitance only) unless
it says otherwise, from the sign-off run of this revision: `signoff run signoff/jonra.toml` at the
four corners, with 30 mismatch samples at ss_hot. The noise figure comes from ngspice's `.noise`
analysis. No figure comes from a behavioural model yet. JONRA has no clocked or synthesised logic:
the RANGE inverter is two transistors inside the core.

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked on chip; connect through the gate inductor Lg |
| RFOUT | output | RF output, 50 ohm, DC-blocked on chip |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | core ground |
| VSSRF | ground | return of the degeneration inductor Ls only; give it its own ground connection |
| IREF | input | 50 uA reference current into the pin |
| RANGE | input | CMOS level: high or open selects high gain, low selects low gain |

The drawn core has twelve pins on its edge: vdd, vss, iref, range, rfin, ls, lm_d, lm_s, ld, in2, fb
and rfout. You place the four inductors between them: Lg from RFIN to rfin (1.8 nH), Ls from ls to
VSSRF (0.775 nH), Lm from lm_d to lm_s (1.0 nH) and Ld from ld to VDD (6.3 nH). You must also join
fb to in2 beside the core, which closes stage 2's feedback loop. The two are separate pins only so
that the loop can be opened for a stability test.

## Blocks

The core holds four leaf blocks and the supply decap (13.5 pF plain and 32 pF in series with 4 ohm,
as 34 units of 30 um cap_cmim). Their bias and signal nodes sit at the following DC voltages at
tt, 1.2 V and 27 C (sp bench operating point).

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

Stage 1 draws 5.2 mA, stage 2 2.9 mA, the buffer 3.0 mA and the bias about 0.25 mA at tt. Every
signal-path and tail device keeps at least 75 mV of Vds over its saturation voltage at ss_hot and
ss_cold (`make headroom`, schematic operating point, which extraction does not move).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| reference current | 50 uA |
| source and load | 50 ohm, each behind the bench pad model (60 fF in series with 15 ohm to ground) |
| supply leads in the bench | VDD 1 nH and 0.3 ohm; VSS and VSSRF 0.2 nH and 0.1 ohm each |

## Performance

Worst means the worst of the four corners (tt; ss_hot: ss, 1.08 V, 125 C; ss_cold: ss, 1.08 V,
-40 C; ff_cold: ff, 1.32 V, -40 C), with the passive corners as the specification pairs them. The
last column gives the same row on the bare schematic (`signoff sim signoff/jonra.toml ...
--schematic`, the leaf schematics with no wire load), so that you can read the loss that the drawn
core's wiring, device strips and capacitor bottom plates cost. The chain is centred on the extracted
core, so the bare schematic runs high on gain and on the step.

| parameter | tt | worst | corner of worst | limit | bare schematic, worst |
|---|---|---|---|---|---|
| high-gain S21, least over the band | 16.5 dB | 14.4 dB | ss_hot | at least 13 dB | 18.2 dB (3.7 dB lost) |
| high-gain S21 at 4 GHz, 30 mismatch samples | | 15.6 dB | ss_hot | at least 12 dB | 18.7 dB |
| transient gain, -40 dBm at 4 GHz | 18.1 dB | 15.8 dB | ss_hot | at least 13 dB | 19.0 dB |
| gain step at 4 GHz (untrimmed) | 12.3 dB | 11.8 to 12.3 dB | ff_cold, tt | 10 to 14 dB | 15.2 to 16.0 dB |
| high-gain noise figure, most over the band | 2.0 dB | 3.0 dB | ss_hot | at most 5 dB | 2.9 dB |
| high-gain S11, most over the band | -9.1 dB | -8.4 dB | ff_cold | at most -7 dB | -8.4 dB |
| low-gain S11, most over the band | -9.0 dB | -8.6 dB | ff_cold | at most -7 dB | -7.2 dB |
| high-gain S22, most over the band | -10.3 dB | | | at most -10 dB (stretch, tt) | -13.0 dB |
| Rollett K, least from 0.1 to 20 GHz | 1.51 (HG), 3.62 (LG) | 1.34 (HG) | ff_cold | above 1 | 1.25 |
| abs(delta), most from 0.1 to 20 GHz | 0.937 | 0.948 | ff_cold | below 1 | 0.946 |
| stage-2 loop phase margin | 89 deg (HG), 60 deg (LG) | 60 deg (LG) | tt | at least 45 deg | 58 deg |
| low-gain input 1 dB compression at 4 GHz | -27.9 dBm | | | at least -20 dBm (stretch, tt) | -28.0 dBm, both missed |
| supply power, high gain, settled | 13.7 mW | | | at most 16 mW (tt) | 13.7 mW |
| supply current at the operating point | 11.4 mA | 12.7 mA | ff_cold | 11.5 mA at tt (project) | same |
| idle output, 1 us after the supply ramp | 0.3 nV | 1.3 nV | ss_cold | at most 100 uV | 1.1 nV |
| conductance into rfin (M1's gate through Cin), least, 0.1 to 20 GHz | 0.39 mS | 0.35 mS | ff_cold | above 0 | |
| core area | 101,272 um2 | | | at most 116,000 um2 (project) | |

The noise figure takes the 50 ohm source at 290 K. M1's gate resistance is in no netlist: the
transistor model carries none and capacitance-only extraction adds none. M1's 42 fingers of 10 um are
contacted at both ends in the layout, which puts the gate resistance near 1 ohm, about a quarter of
the 4 ohm that one-ended contacts would give, and costs an estimated 0.1 dB of noise figure or less
on top of the figures above.

Two corner crossings are rows of the sign-off as well: high-gain S21 at ff, 1.08 V and 125 C is
14.5 dB (at least 13 dB), and the gain step at ss, 125 C with high-R rsil is 11.7 dB (10 to 14 dB).
The three crossings of *Corner crossings* were run on the extracted core too.

The power and idle rows are read over the last 20 ns of a 1 us run from a supply ramp, once the bias
has settled. M1's bias starts through the 10 kohm gate resistor and the 4.5 pF input DC block, so the
supply current comes within 0.5 % of its final value about 520 ns after the ramp at tt and 660 ns at
ss_cold. The op bench prints the change of the mean supply current between its last two 20 ns
windows, under 0.01 % at every corner.

The settled supply current, 11.4 mA at tt, is over the specification's budget of about 7 mA. The plan
puts the floor for 13 dB at slow-hot near 8.5 to 9 mA, and the drawn core loses 3.7 dB of high-gain
gain at ss_hot against the bare schematic, which is bought back with stage 2's and the buffer's
current. The miss stays listed as open.

## Curves

![S-parameters](s_parameters.png)

High-gain and low-gain S21 at tt, ss_hot and ff_cold, and S11 at tt; the band is shaded
(`make plots`: sp bench, extracted core).

![Noise figure](noise_figure.png)

High-gain noise figure over the band at the four corners, from `.noise` with the source taken at
290 K (`make plots`: noise bench, extracted core).

![Stability](stability.png)

Rollett K from 0.1 to 20 GHz in both ranges at tt and ff_cold (`make plots`: sp bench, extracted
core).

![Layout](layout.png)

The drawn core (`make plots`: build/gds/jonra_core.gds from `make layout`). The transistor and
resistor row runs along the top in signal order, from M1 on the left through stage 2 and the buffer
to the bias mirrors, above a channel of Metal4 tracks; the coupling and bias capacitors sit below
their devices and the decap array fills the right.

## Using the RANGE pin

RANGE is a static control. A weak long-channel pull-up holds an open pin high, so an unconnected pin
gives high gain (the range_open bench shows the same high-gain S21 as a driven pin, 14.5 dB least at
ss_hot). The low-gain shunt carries no DC current, so RANGE moves no bias point. The gain step is
untrimmed. The time the output takes to settle after a RANGE edge is not characterised yet.
