# Design failures

Each entry is a failure seen in simulation while the first cut was built, with its cause and the fix
that was taken. Figures are from schematic runs at the corner named.

## Supply-lead resonance near 1.1 GHz

The bench's 1 nH supply lead resonated with the plain 20 pF decap near 1.1 GHz. The follower draws
its signal current from that node, so the output port showed |S22| above 1 and Rollett K fell to
-3.4 in high gain at tt. The fix is a damped decap: 40 pF of cap_cmim in series with about 4 ohm of
rsil beside the plain 20 pF, which holds the lead's impedance peak near 5 ohm.

## Supply ripple into stage 2 near 0.7 GHz

With the damped decap in place, K still fell below 1 near 0.7 GHz. Stage 1's load inductor returns to
vdd, so supply ripple reaches stage 2's input through the coupling capacitor, and stage 2 has its
most gain below the band. The fix is a small coupling capacitor Cc1 (13.2 um square, 0.26 pF from
the kit's cap_cmim model at its typical corner), which high-passes the ripple and is tuned out by Ld
in the band.

## Shared ground lead between the input and the output

With the input stage's degeneration inductor Ls returned to the same VSS pin as the rest of the core,
the output current flowing back through the 0.2 nH VSS lead appeared in series with the input loop.
High-gain S21 tilted by 6 dB across the band and K fell to 0.24 at 2.6 GHz at ff_cold. Filtering the
core's supply did not help, because the decap still returns the output current through VSS. The fix
is a separate ground pin, VSSRF, for Ls alone; the bench gives it its own 0.2 nH and 0.1 ohm lead.

## Cascode bias too low for M1

A first vcas near 0.7 V left M1 with about 0.27 V across it, close to triode: its output conductance
was 10.6 mS, which wasted part of its signal current and raised the Miller load on its gate. vcas was
raised: it now sits one resistor drop below vdd, 1.04 V at tt, and M1 keeps 0.38 V (v(lm_d) - v(ls)
at the sp bench's operating point, tt), since M2's gate-source voltage is about 0.63 V with its body
at vss.

## Estimated wire loads

The first schematics, with their estimated wire loads and the cap_cmim bottom plates, lost 1.2 to
1.7 dB of high-gain S21 against the same circuit without them, most of it on stage 2's output. The
whole chain was then resized with the loads in place, and the stage-2 feedback resistor became rppd,
whose parasitic capacitance is far below that of the 350 um rsil it replaced.

## Input match short of its real part

With Ls alone setting the real part of the input impedance, M1's large gate-drain capacitance and
the swing on its drain kept the real part near 30 ohm, and high-gain S11 stayed near -6 dB. A larger
Ls did not help. The fix is an R-C feedback in stage 1, 4 kohm rppd and 0.35 pF cap_cmim from the
cascode drain to M1's gate, which brought S11 to -8.4 dB or better at every corner.

## Slow bias start-up

The 10 kohm gate resistor and the 4.5 pF input DC block settle M1's bias with a time constant near
90 ns at tt and 105 ns at ss_cold. With 10 uA legs, M1 still carried 15 % less than its settled
current at the end of a 300 ns run. The vcas and vg3 legs now run at 25 uA and the gate resistor is
at its least of 10 kohm, yet at 300 ns the supply current was still about 5 % low at tt and 13 % low
at ss_cold, and the idle outputs read microvolts of the drift through the output DC block. The op
bench now runs 1 us and reads at its end: the current is within 0.5 % of its final value 520 ns
after the ramp at tt and 660 ns at ss_cold, and the bench prints the drift between its last two
20 ns windows.
