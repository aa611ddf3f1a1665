# JONRA datasheet

JONRA is a two-range wideband low-noise amplifier for the 3.1 to 4.8 GHz UWB band, built on the
sg13_lv MOS devices of IHP SG13G2 and supplied from 1.08 to 1.32 V over -40 to 125 C. A
source-degenerated cascode, whose common-source device and cascode are joined through an interstage
inductor, drives a resistive-feedback second stage and a source-follower output buffer. The static
RANGE pin selects high gain for sensitivity or low gain, about 11 dB lower, for nearby strong
transmitters. The four inductors are off-core lumped parts with a Q of 10 at 4 GHz.

Every figure on this page comes from the schematic with estimated wire loads (no layout has been drawn
yet), from the sign-off run of this revision (`signoff run signoff/jonra.toml`, four corners, 30
mismatch samples at ss_hot). None is from the model or from an extracted layout yet. The noise figure
comes from ngspice's `.noise` analysis.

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

The off-core inductors and their nodes are Lg (RFIN to the core's rfin, 3.0 nH), Ls (core's ls to
VSSRF, 1.25 nH), Lm (lm_d to lm_s, 0.52 nH) and Ld (ld to VDD, 4.8 nH).

## Blocks

The core holds four leaf blocks. Their bias and signal nodes sit at the following DC voltages at
tt, 1.2 V and 27 C (sp bench operating point, schematic).

| node | block ports | nominal |
|---|---|---|
| vg1 | bias out, stage 1 in: M1's gate, through 10 kohm from its replica | 0.55 V |
| vcas | bias out, stage 1 in: cascode gate | 0.89 V |
| vb2 | bias out, stage 2 in: PMOS load's gate, decoupled to vdd | 0.40 V |
| vb3 | bias out, buffer in: tail's gate | 0.52 V |
| vg3 | bias out, buffer in: follower's gate bias, through 10 kohm | 0.88 V |
| lm_d | stage 1: M1's drain | 0.26 V |
| ld | stage 1: cascode drain | 1.14 V |
| out2 | stage 2 out, buffer in3 | 0.62 V |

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
-40 C; ff_cold: ff, 1.32 V, -40 C), with the passive corners as the specification pairs them.

| parameter | typical (tt) | worst | corner of worst | limit | source |
|---|---|---|---|---|---|
| high-gain S21, least over the band | 15.3 dB | 13.4 dB | ss_hot | at least 13 dB | schematic |
| high-gain S21 at 4 GHz, 30 mismatch samples | | 14.7 dB | ss_hot | at least 12 dB | schematic |
| transient gain, -40 dBm at 4 GHz | 17.3 dB | 15.0 dB | ss_hot | at least 13 dB | schematic |
| gain step at 4 GHz (untrimmed) | 11.4 dB | 10.9 dB | ss_hot | 10 to 14 dB | schematic |
| high-gain noise figure, most over the band | 2.5 dB | 3.5 dB | ss_hot | at most 5 dB | schematic, .noise |
| high-gain S11, most over the band | -8.9 dB | -8.4 dB | ff_cold | at most -7 dB | schematic |
| low-gain S11, most over the band | -10.3 dB | -10.0 dB | ff_cold | at most -7 dB | schematic |
| high-gain S22, most over the band | -10.8 dB | | | at most -10 dB (stretch, tt) | schematic |
| Rollett K, least from 0.1 to 20 GHz | 1.77 (HG), 4.4 (LG) | 1.64 (HG) | ff_cold | above 1 | schematic |
| abs(delta), most from 0.1 to 20 GHz | 0.96 | 0.97 | ff_cold | below 1 | schematic |
| stage-2 loop phase margin | 90 deg (HG), 61 deg (LG) | 60 deg (LG) | ss_cold | at least 45 deg | schematic |
| low-gain input 1 dB compression at 4 GHz | -26.4 dBm | | | at least -20 dBm (stretch, tt) | schematic, missed |
| supply power, high gain, settled (1 us after the supply ramp) | 13.6 mW | | | at most 16 mW (tt) | schematic, op bench |
| supply current at the settled operating point | 10.9 mA | 11.9 mA | ff_cold | | schematic |
| idle output, 1 us after the supply ramp | 0.2 nV | 1.1 nV | ss_cold | at most 100 uV | schematic, op bench at tt and ss_cold |
| area | | | | reported | not drawn yet |

The power and idle rows are read over the last 20 ns of a 1 us run from a supply ramp, once the bias
has settled. M1's bias starts through the 10 kohm gate resistor and the 4.5 pF input DC block, so the
supply current comes within 0.5 % of its final value 520 ns after the ramp at tt, 540 ns at ss_hot,
660 ns at ss_cold and 500 ns at ff_cold. The op bench prints the change of the mean supply current
between its last two 20 ns windows: 0.0006 % at tt and 0.004 % at ss_cold. At 300 ns the current was
still 5 % low at tt and 13 % low at ss_cold, and the idle output then showed a few microvolts of that
drift through the output DC block; settled, it is about a nanovolt or less.

The settled supply current, 10.9 mA at tt, is above the specification's budget of about 7 mA and
0.4 mA above the 10.5 mA that *JONRA architecture* (Budgets) allows where slow-hot gain needs it;
stage 2 draws 2.6 mA and the buffer 3.1 mA, against 2 to 2.5 mA each there. Slow-hot gain sets it:
at ss_hot the least in-band high-gain S21 is 13.4 dB at 10.0 mA, 0.4 dB above its limit, and this
first cut has not yet traded any of the buffer's current against it (listed as open).

## Curves

![S-parameters](s_parameters.png)

High-gain and low-gain S21 at tt, ss_hot and ff_cold, and S11 at tt; the band is shaded
(`make plots`: sp bench, schematic).

![Noise figure](noise_figure.png)

High-gain noise figure over the band at the four corners, from `.noise` with the source taken at
290 K (`make plots`: noise bench, schematic).

![Stability](stability.png)

Rollett K from 0.1 to 20 GHz in both ranges at tt and ff_cold (`make plots`: sp bench, schematic).

## Using the RANGE pin

RANGE is a static control. A weak long-channel pull-up holds an open pin high, so an unconnected pin
gives high gain (the range_open bench shows the same high-gain S21 as a driven pin). The low-gain
shunt carries no DC current, so RANGE moves no bias point. The time the output takes to settle after
a RANGE edge is not characterised yet.
