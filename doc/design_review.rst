Design review
=============

The plan was reviewed once before any circuit existed, by hand estimates from the kit's model files,
and the cases below were found. A second set of cases came from a later reading of the plan. The
first cut was then built and simulated, which turned up the cases found by simulation, and a second
round read the first cut before the core was drawn (D1 to D7). A third round read the signed-off
macro (E1 to E15), and a fourth round the second pass and the netlistings of the kit's MOS cards (F1
to F14). Each row names the test or run that
answers the case and what that run showed. Figures are from the sign-off run on the extracted core,
`signoff run signoff/jonra.toml` at the four locked corners, unless a row says otherwise. The rows
of the first four sections give the figures of the revision that answered them, before the core was
redrawn; the test or run they name still answers the case, and the datasheet gives this revision's
figures. The rows of the third round give the second pass's figures; the fourth pass replaced the in2
shunt that E1 and E9 name (see F7).

Cases from the plan review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - R1
     - Input network Q too high for a 43 % band: 250 to 350 fF at M1's gate gives S11 of -4.6 to
       -6.7 dB at the band edges.
     - high
     - Loaded input Q near 1: M1 sized for the series capacitance, Cin at least 4.5 pF, Lg + Ls
       sized with the VSSRF lead.
     - Rows s11_hg and s11_lg at every corner (sp bench).
   * - R2
     - An interstage inductor resonating in band makes M1's drain inductive and the conductance at
       its gate negative.
     - high
     - Lm kept small (series peaking above the band).
     - Project row gate_conductance of signoff/jonra_core.toml (stage bench on the drawn core's
       rfin pin): least real part of the admittance from 0.1 to 20 GHz, 0.35 mS or more at every
       corner (least at ff_cold); rows k_hg and idle_hg.
   * - R3
     - A low-gain switch at stage 2's output level has too little gate drive at ss_cold.
     - high
     - Shunt ordered out2, rsil, cap_cmim, NMOS switch, vss.
     - Row gain_step at ss_cold.
   * - R4
     - A switch sized by Ron alone loads high gain with its off capacitance.
     - medium
     - Switch sized against the high-gain loss; its Ron is part of the shunt.
     - `make switch-loss` on the extracted core: the off switch costs high gain 0.48 dB (ss_hot) and
       0.37 dB (ff_cold) at the band's least point, within the plan's 0.5 dB, and 0.63 and 0.55 dB
       at 4 GHz. Rows gain_step and s21_hg hold at
       every corner.
   * - R5
     - Stage 2's input resistance changes with range and moves stage 1's gain.
     - medium
     - The step is set on the whole chain: the shunt is sized for 12 dB at 4 GHz with the change
       of stage 2's input resistance included.
     - Row gain_step at every corner (11.8 to 12.3 dB, extracted). The stage bench prints stage 2's
       input resistance, 342 ohm in high gain and 1522 ohm in low gain at ff_cold, so the +-20 %
       of the plan does not hold; the step is set on the whole chain instead.
   * - R6
     - Gain budget 6 dB short at slow-hot.
     - high
     - S21 budgeted as 2 Vout / Vemf at ss_hot; stage 2 fed from a PMOS current source; 11.4 mA
       in all at tt.
     - Rows s21_hg (14.4 dB least, ss_hot), s21_hg_mismatch (15.6 dB least of 30 samples) and
       function (15.8 dB least).
   * - R7
     - Corners that pair passives to offset the transistors hide both extremes.
     - medium
     - Locked corners pair them the worse way; the usual pairings are crossing runs.
     - The locked corners, and `make crossings` (ss 125 C res wcs, ff -40 C res bcs, ff 1.08 V
       125 C) on the extracted core, recorded in *Corner crossings*; see D6.
   * - R8
     - No row could fail on an oscillation, and a lost operating point goes unseen.
     - high
     - Rows idle_hg and idle_lg; every small-signal bench prints its supply current.
     - Rows idle_hg and idle_lg at every corner; project row supply_current on idd_ma.
   * - R9
     - Ideal supply and ground hide a loop through the supply.
     - high
     - Bench leads as planned, and a damped on-core decap (13.5 pF plus 32 pF through 4 ohm, in
       30 um units; since the stabilising revision all 45.5 pF through the 4 ohm, see F14).
     - All benches include the fixture; rows k_*, delta_* and idle_*. See also S1 and S2 below.
   * - R10
     - A 2 mA follower clips the low-gain compression point.
     - low
     - Follower current raised above 2 mA. The follower no longer sets the low-gain 1 dB point:
       stage 2's input device compresses first, because stage 1's gain rises 3.5 dB in low gain
       and M3 has less feedback around it (*JONRA low-gain compression*).
     - Stretch row p1db_lg at tt (-27.9 dBm, missed); `make p1db-nodes`, which takes each node's
       1 dB point under the p1db bench's tone: in low gain the follower's nodes compress only with
       out2, whose swing is then 54 mV.
   * - R11
     - Compression sweeps would blow the CI time.
     - medium
     - One transient with a stepped tone for each range's compression point; RF transients start
       from the operating point. The whole compression curve and the two-tone test run on the
       model (`make model-compression`, `make model-two-tone`), outside CI.
     - CI wall time printed by .ci/run.
   * - R12
     - RANGE has no defined level when open.
     - medium
     - Long-channel PMOS pull-up: an open pin selects high gain.
     - Project row range_open (range_open bench): with the pin open, high-gain S21 is the driven
       pin's at every corner (14.5 dB least, at ss_hot).
   * - R13
     - Noise margin smaller than planned at 125 C.
     - low
     - None needed.
     - Row nf_hg: 3.0 dB at ss_hot, 2.0 dB under the limit.
   * - R14
     - Transient gain must divide by the available power.
     - medium
     - The source EMF is 2 sqrt(2 x 50 x P).
     - tests/test_measure.py: a 50 ohm thru reads 0 dB and a 6 dB pad reads -6 dB.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - C1
     - The loop bench prints 180 degrees when stage 2's loop crosses 0 dB below a sweep that starts
       at 0.1 GHz (a worked case crosses near 75 MHz with 35 degrees of margin).
     - high
     - The loop bench sweeps from 1 kHz. The measurement prints 180 only when the loop gain stays
       below 0 dB over the whole sweep, fails when the sweep starts above 10 kHz or ends above
       0 dB, and takes the least margin over every crossing.
     - tests/test_measure.py runs the worked case and reads 35.4 degrees; rows loop_pm_hg and
       loop_pm_lg.
   * - C2
     - The model rows compare the transistors with themselves, so a slip that moves the gain moves
       the model too.
     - high
     - The model's parameters are committed, one file a corner (model/jonra_params_*.svh), written
       only by `make model-params` from the sp, noise and p1db benches on the extracted core. The
       model bench never writes them: at each corner it simulates the present transistors and runs
       the committed model in Icarus, so a slip in the circuit moves one side only.
     - Rows model_s21_hg and model_s21_lg at every corner (errors 0.04 to 0.11 dB, extracted). The
       planted fault switch_width halves the low-gain switch in the schematic and the layout alike;
       it raises low-gain S21 by 2.3 dB at tt and model_s21_lg catches it.
   * - C3
     - vb3 had two meanings (tail gate and follower gate bias), and the buffer had one port for both.
     - high
     - vb3 is the tail's gate voltage; a new port vg3 carries the follower's gate bias.
     - The buffer and bias schematics; rows function and s21_hg at every corner.

Cases found by simulation
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - S1
     - The output current returning through the shared 0.2 nH VSS lead sits in series with the input
       loop: S21 tilts by 6 dB and K falls to 0.24 at ff_cold.
     - high
     - Ls returns to its own ground pin, VSSRF, with its own lead in the fixture.
     - Rows k_hg, k_lg, s21_hg at every corner.
   * - S2
     - Supply ripple reaches stage 2 through Ld and the coupling capacitor near 0.7 GHz, where
       stage 2 has its most gain: K below 1.
     - high
     - Small Cc1, tuned out by Ld in the band; damped decap.
     - Rows k_hg and k_lg at every corner.
   * - S3
     - Stage 2's feedback resistor inside the leaf cell left no place for a loop probe.
     - medium
     - The feedback resistor's far end is a port of stage 2 (fb) and a pin of the core, joined to
       in2 in jonra_top (see D5).
     - Loop bench (benches/loop.spice) breaks the loop there, on the extracted core.
   * - S4
     - Ground-lead inductance above the benches' loses K, and S11 on the baseband card; IREF well
       under 50 uA, S21 at ss_hot.
     - high
     - Both are the datasheet's conditions of use.
     - Rows k_hg, s11_hg, s21_hg: met at those conditions.

Cases from the review of the first cut
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - D1
     - Rq, a 2 um x 720 um rsil of 2.5 kohm across Ld, is a distributed RC line at 4 GHz: split
       into 20 segments, ss_hot S21 falls from 13.4 to 12.2 dB, and the extraction keeps one device.
     - high
     - Rq left out, Ld and Lg retuned, Rfb shortened; no resistor on an RF node is long enough to
       act as a line.
     - `scripts/split_resistors.sh` on the extracted core, every resistor on an RF node in ten
       segments shortened by their extra contact ends: S21 within 0.03 dB and S11 within 0.09 dB
       of the lumped run at ss_hot and tt. Plain l/10 pieces move S11 by 2 dB through the nine
       extra pairs of contact resistance, not through any line effect (S21 within 0.02 dB).
       Rows s21_hg and s11_hg.
   * - D2
     - Too little gain margin for the drawn wiring: 15 fF more on each of ld, out1 and out2 fails
       s21_hg at ss_hot, and 4.8 GHz sits on a -2.8 dB/GHz slope.
     - high
     - The chain was re-centred on the extracted core itself: inductors retuned for the extracted
       loads, Rq out, M3 and M6 smaller, stage 2 and the buffer near 3 mA.
     - Rows s21_hg (14.4 dB least, ss_hot, 1.4 dB over the limit) and gain_step (11.8 to 12.3 dB)
       on the extracted core; the loss of each row from schematic to extracted is in the datasheet.
   * - D3
     - 10.9 mA at tt, 55 % over the specification's budget of about 7 mA, and no row holds it.
     - medium
     - Gain found without current where it could be: the buffer first went down to 2.7 mA; the
       drawn core's loss then took stage 2 and the buffer back to about 3 mA each.
     - Project row supply_current_tt (sp bench, at most 11.5 mA): 11.4 mA. The miss against about
       7 mA stays open as current_budget in signoff/pending, with its analysis.
   * - D4
     - The MIM capacitors cannot be drawn as the schematic had them: the decap units break MIM.g,
       and Magic's cap_cmim generator takes at most 30 um a side.
     - high
     - Every cap_cmim is at most 30 um a side, as repeated instances with no m=, in the schematic
       and the layout alike; the decap is 34 units (13.5 pF plain, 32 pF damped).
     - drc and lvs of signoff/jonra_core.toml: no DRC error, LVS match.
   * - D5
     - The loop and stage benches rebuilt the core from its leaves, so they could not run on a flat
       extracted core.
     - high
     - fb and in2 are pins of the core, joined in jonra_top; the loop bench probes between them, the
       stage bench reads the admittance at the core's rfin pin; benches/open.spice is retired.
     - Rows loop_pm_hg and loop_pm_lg (89.3 and 60.1 degrees least) on the extracted core, and
       gate_conductance of signoff/jonra_core.toml (0.35 mS least, ff_cold).
   * - D6
     - Two crossings sat within 0.4 dB of a limit: ff, 1.08 V, 125 C gave S21 13.10 dB; ss, 125 C,
       res wcs gave a step of 10.35 dB.
     - medium
     - Kept as project rows through `at` on the ff_cold and ss_cold corners.
     - Rows s21_hg_ff_low_hot (14.5 dB) and gain_step_ss_hot_wcs (11.7 dB) on the extracted core;
       `make crossings`, recorded in *Corner crossings*.
   * - D7
     - M1's gate resistance is in no netlist: 42 fingers of 10 um contacted at one end give about
       4 ohm, about 0.3 dB of noise figure against a 50 ohm source.
     - low
     - M1's gates are contacted at both ends in the layout, which cuts the finger resistance to a
       quarter, about 1 ohm, or less than 0.1 dB of noise figure. The estimate is stated in the
       datasheet; capacitance-only extraction still adds none.
     - Row nf_hg on the extracted core: 3.0 dB at ss_hot, which does not include the estimate.

Cases from the review of the signed-off macro
---------------------------------------------

The third round read the signed-off macro and ran its extracted netlist (E1 to E8), then read the
revised plan and worked cases by hand (E9 onward). E5, E10, E11 and E13 belong to the power-down
mode and the model's control pins, which this revision does not build yet: they are answered with
that work, and no row here claims them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - E1
     - Low gain compressed first: -27.9 dBm at tt against high gain's -25.2 dBm, -30.2 dBm at
       ss_cold, because the out2 shunt raised stage 2's input resistance and M3 compressed.
     - high
     - A second RANGE-switched shunt on in2 (Rsh2, rsil, 9 ohm; Csh3, 1.35 pF; Msw2, 80 um, source
       at vss) cuts most of the step ahead of M3; stage 2 keeps its rsil shunt on out2 (Rsh, Csh1
       and Csh2, 0.16 pF, Msw 20 um). s22_hg is mended in the buffer (a 415 ohm rppd shunt on rfout
       and a 120 um tail).
     - Project rows p1db_lg_corners and p1db_lg_over_hg: low gain's input 1 dB point -17.54 dBm at
       worst (ff_cold), at least 7.22 dB above high gain's (ff_cold); stretch row p1db_lg -16.63 dBm
       at tt, met; stretch row s22_hg -10.14 dB at tt, met; *JONRA low-gain compression*.
   * - E2
     - The drawn core's wiring cost 2.9 dB of high-gain S21 at ss_hot; the core was one 834 x 121 um
       row whose nets shared a channel of tracks.
     - high
     - The core is redrawn in signal order on a grid of capacitor slots, 363 x 222 um (80,614 um2):
       the RF line on top with its inductor pins on the top edge, each RF capacitor under the
       devices it serves, the bias rows and the decap beside them; RF nets are direct wires, and
       only the bias nets share bars, between the two bias rows.
     - `make wiring-loss`: 2.6 dB at ss_hot (14.37 dB drawn, 16.96 dB with the 204 wiring capacitors
       deleted), against a budget of 1.0 dB, missed; much of it lies inside the devices and the
       capacitor plates. Open as wiring_loss in signoff/pending, with three attempts in *JONRA
       design failures*.
   * - E3
     - 11.4 mA at tt against about 7 mA: stage 2 and the buffer bought back the wiring loss.
     - high
     - Stage 1 at 4.2 mA from a matched replica, stage 2 at about 2.2 mA; the buffer's tail at
       120 um, because the wiring loss was not recovered. 10.23 mA at tt, 1.2 mA less than before,
       against an aim of 9 mA, missed.
     - Row supply_current_tt tightened to 10.53 mA; supply_current 9.07 to 11.29 mA over the
       corners; pending current_budget with three attempts.
   * - E4
     - M1's replica was a 4.1 um finger at 1:102, apart from M1, with no dummies; M1 had no ring.
     - medium
     - MR1 is one 10 um finger at M1's length beside M1's array, between dummies of M1's own
       geometry, inside the substrate ring that surrounds M1; MR2, one of M2's fingers beside M2's
       array, makes the replica see M1's Vds. The bias mirrors are interleaved units about a common
       centre with a dummy at each end.
     - Row s21_hg_mismatch: 15.88 dB least of 30 samples at ss_hot; LVS of signoff/jonra_core.toml;
       layout_matching left the pending list.
   * - E5
     - With IREF absent the core draws 0.11 to 0.20 mA.
     - medium
     - None in this revision: the off state of every bias leg is the power-down mode's, built with
       it.
     - None yet; answered with the power-down mode's off-current rows.
   * - E6
     - The kit's RF MOS mode was in no run; Magic does not pass rfmode to extracted devices.
     - medium
     - A first schematic run at ss_hot with rfmode=1 on M1, M2, M3 and M5 bounded the baseband
       card's error. It is replaced by the RF card's own sign-off configuration on the extracted
       core (see F1 and F9).
     - signoff/jonra_rf.toml on the extracted core in three-finger instances with rfmode=1 on every
       MOS, and `make netlistings` (five netlistings at four corners), recorded in the datasheet's
       *Device models*.
   * - E7
     - .ci/run stopped at its install where python3 is Debian's own (externally-managed-environment).
     - high
     - numpy, pytest and matplotlib in a venv under build/ from apt's python3-venv, and the tests run
       from it.
     - .ci/run on a clean clone under `env -i` with the system's own PATH and an empty HOME.
   * - E8
     - The step was flat only at 4 GHz: 14.6 to 15.5 dB at 3.1 GHz and 9.7 to 10.2 dB at 4.8 GHz.
     - medium
     - The sp bench prints the step at 3.1 and 4.8 GHz; the cut ahead of M3 moved the tilt the other
       way.
     - sp bench: 10.2 to 10.4 dB at 3.1 GHz and 13.9 to 17.1 dB at 4.8 GHz over the corners, against
       an aim of 10 to 14 dB: held at 3.1 GHz, missed at 4.8 GHz; open as step_band_edges, and no
       project row until it holds.
   * - E9
     - A switch across part of Rf has no gate drive at ss_cold.
     - high
     - No switch across Rf: both RANGE switches have their sources at vss and rangeb on their gates;
       the in2 shunt runs in2, rsil, cap_cmim, NMOS, vss.
     - Row gain_step 10.64 to 13.51 dB over the corners; gain_step_ss_hot_wcs 13.08 dB; 10.55 to
       13.08 dB at the three crossings (`make crossings`).
   * - E10
     - A pull-up that makes an open EN "on" draws current while the macro is off.
     - medium
     - None in this revision: EN belongs to the power-down mode.
     - None yet; answered with the power-down mode.
   * - E11
     - Cutting IREF's path leaves the reference current nowhere to go.
     - medium
     - None in this revision: the dump path belongs to the power-down mode.
     - None yet; answered with the power-down mode.
   * - E12
     - Below about 8.3 mA at tt, supply_current fails at ss_cold.
     - medium
     - The cascode replica MR2 narrowed the spread: ss_cold draws 0.886 of tt (9.07 against
       10.23 mA); the current stayed above 8.3 mA.
     - Rows supply_current (9.07 mA least, ss_cold) and supply_current_tt (10.23 mA).
   * - E13
     - The model reads open control pins as 0 V.
     - medium
     - None in this revision: the model's control pins change with EN, in the power-down work.
     - None yet; answered with the model bench's open-pin case.
   * - E14
     - The matched replica raises the bias current.
     - low
     - MP1 resized to 440 um (113 uA at tt into the replica); the bias block draws 0.33 mA with IREF.
     - Row supply_current_tt; s21_hg_mismatch.
   * - E15
     - Two planted faults stopped planting or failing in the new floorplan and switching.
     - medium
     - range_polarity puts both switches' gates on RANGE, in the schematic and the layout script;
       switch_width leaves Msw2 at its former 20 um; layout_wire_overrun draws the sh3 wire from M3's
       gate, shorting sh3 to in2. Each patched layout was checked with `signoff extract` first.
     - faults of signoff/jonra.toml (function_tt and model_s21_lg fail as planned) and of
       signoff/jonra_core.toml (LVS fails as planned).

Cases from the review of the second pass and the MOS cards
-----------------------------------------------------------

The fourth round reran the second pass's extracted sp runs with the netlist's MOS lines changed
(the RF card, and Magic's fingers regrouped), net by net without their wiring, and read the low-gain
band as group delay (F1 to F6); a reviewer then worked the planned cases in ngspice (F7 onward). The
RF card's sign-off configuration and the netlisting record came first; the stabilising revision then
mended the circuit for F1, F5, F13 and F14 (Ccas on VSSRF, the whole decap damped, Cex beside M1's
gate, Lg 2.05 nH, Lm 1.4 nH, Rfb 1.8 kohm, Cc1 11.5 um). Its figures below are from
`signoff run` of signoff/jonra.toml and signoff/jonra_rf.toml and from `make netlistings`, all on the
extracted core of that revision. The cases that belong to the low-gain redesign (F2 to F4, F6 to F8,
F11) were answered by the fourth pass, a low gain that keeps high gain's band and delay: the in2
shunt is gone; a cut at ld to vdd, Rld (110 ohm rppd) through the PMOS switch Mld, takes most of the
step ahead of M3; stage 2's rsil shunt load on out2 (Rsh, 85 ohm) sits behind a 0.34 pF block with
the NMOS switch Msw; Rby with the PMOS switch Mby bypasses part of Rfb in low gain; a second inverter
makes rangeq for the PMOS switches; and a gate stopper Rst (118 ohm) sits on the follower. Their
rows give the fourth pass's figures, from `signoff run` of signoff/jonra.toml (baseband card) and
signoff/jonra_rf.toml (RF card in threes) on its extracted core at the five sign-off corners
(ff_cold_bcs added), from `make wiring-loss` and from `make netlistings`. Not all are met, and the
rows say so: F2's delay difference on the baseband card, F3's centred step on the RF card at
ff_cold_bcs (by 0.07 dB), F4's wiring budget and F6's aim of 9 mA.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - F1
     - The design holds only on the baseband card as Magic's fingers netlist it: on the RF card one
       instance a finger, K_HG 0.794 at ff_cold near 6.7 GHz and S11_LG -6.51 dB.
     - high
     - A second sign-off configuration on the RF card, signoff/jonra_rf.toml, in CI. The match set
       by Ls, Lg, M1's own gate capacitance and Cex (8 um cap_cmim, about 97 fF, vg1 to ls), with
       Lg 2.05 nH and Rfb 1.8 kohm; stage 1 referred to its own ground (Ccas on VSSRF) and the whole
       decap damped for the K dips (F14).
     - signoff/jonra_rf.toml ends SIGNOFF PASS: s11_hg -8.09 dB (ff_cold), s11_lg -9.62 dB
       (ss_cold), k_hg 1.250 (ff_cold, 6.45 GHz), every locked row met; signoff/jonra.toml: s11_hg
       -9.47 dB, s11_lg -9.36 dB, k_hg 2.294.
   * - F2
     - Low gain is narrow-band, so RANGE moves the group delay by up to 98 ps at a channel centre.
     - high
     - The capacitive in2 shunt is gone; low gain is cut resistively at ld (Rld and Mld to vdd) and by
       the out2 shunt behind its 0.34 pF block (F7, F11). The sp bench reads the step at 3.1, 3.5, 4,
       4.5 and 4.8 GHz, both ripples, and the group delay on a 7.8 MHz grid in the channels at
       3494.4, 3993.6 and 4492.8 MHz; project rows step_3g1, step_3g5, step_4g5, step_4g8 (10 to
       14 dB), ripple_lg (low gain's ripple less high gain's, at most 1.5 dB), delay_step (at most
       50 ps), delay_flat_hg and delay_flat_lg (at most 50 ps within a channel), in both
       configurations.
     - Band and in-channel delay met; the delay difference **not met** on the baseband card. Steps
       10.80 to 13.06 dB over the band and the five corners on the baseband card, 11.14 to 13.51 dB
       on the RF card (was 10.2 to 17.1 dB); ripple_lg 1.34 and 1.41 dB (low gain's ripple 2.27 to
       3.31 dB against 7.2 to 9.0 dB before); delay_flat_lg 8.0 and 7.4 ps (was up to 87 ps);
       delay_flat_hg 11.7 and 11.1 ps. delay_step: 55.3 to 75.5 ps on the baseband card, over 50 ps
       at every corner (worst ss_hot, third channel); 40.0 to 49.6 ps on the RF card, met. The tries
       are in *Design failures*, section *The fourth pass*. It stays open as a pending row
       (signoff/pending), so `signoff run signoff/jonra.toml` ends SIGNOFF OPEN on it.
   * - F3
     - The 4 GHz step sits 0.64 dB inside its 10 dB limit at ff_cold.
     - medium
     - The cut's resistors in rppd where the specification does not name rsil, the out2 branch set
       mostly by its capacitor, and the switches sized with their spread counted (F8); project rows
       step_4g_centred (11 to 13 dB at the specification's four corners) and step_4g_mismatch (30
       fixed-seed samples at ss_hot, 10 to 14 dB), in both configurations; at ff_cold_bcs the locked
       gain_step's 10 to 14 dB (F8).
     - Met on both cards. step_4g_centred: 11.90 (ss_hot) to 12.16 dB (ss_cold) on the baseband
       card, 12.07 to 12.30 dB on the RF card; at ff_cold_bcs the step is 12.81 dB (baseband) and
       13.07 dB (RF), inside gain_step's 14 dB. step_4g_mismatch: 11.75 to 11.96 dB (baseband) and 11.87 to
       12.20 dB (RF). At the crossings ss_hot_wcs and ff_hot_low (`make crossings`, not in CI) the
       step is 10.82 and 10.85 dB, under 11 dB.
   * - F4
     - The wiring loss lies on a few nodes, out2 and the in2 switch's node first.
     - medium
     - The in2 shunt and its switch node sh4 are gone; out2 keeps one light branch (Rsh, 0.5 x 5 um,
       over its 15 um Csh1, with Msw beside it). `make wiring-loss` prints the per-net table, and
       the datasheet's *Wiring loss* carries it.
     - **Not met.** `make wiring-loss`: 2.91 dB at ss_hot (14.20 dB drawn, 17.11 dB with the 236
       wiring capacitors, 1.669 pF, deleted), against 2.83 dB before and the 1.0 dB budget. out2's
       share fell from 0.97 to 0.79 dB and sh4's 0.46 dB is gone, but ld now costs 0.44 dB (was
       -0.18) and the new nodes sl1, g5m and sb1 cost 0.30, 0.17 and 0.13 dB. No gain was recovered
       for margin or current: least high-gain S21 is 14.20 dB at ss_hot (14.29 before). Open as
       wiring_loss.
   * - F5
     - s22_hg has 0.14 dB of margin; the idle rows' 70.5 uV is a DC drop, not a signal; the NF
       margin is 1.57 dB.
     - medium
     - s22_hg's margin grew with the stabilising revision's changes; no change aimed at it alone.
       The idle rows stay a DC reading, stated with its cause in the datasheet's *Performance*. The NF margin is stated there too; it shrank, the cost of Cc1 at 11.5 um (for
       the step), the damped decap and Cex.
     - Rows s22_hg (-12.01 dB at tt on the baseband card, 2.0 dB margin; -14.61 dB on the RF card),
       idle_hg and idle_lg (70.5 uV at ff_cold on both cards: the bench's VSS lead's DC drop through
       the 415 ohm output shunt), nf_hg (3.85 dB baseband, 1.15 dB margin; 4.13 dB RF, 0.87 dB
       margin; at ss_hot).
   * - F6
     - The current stays at 10.23 mA at tt against the aim of 9 mA.
     - medium
     - Three cuts toward 9 mA were tried (buffer's tail 25 % less, 9.35 mA; stage 2 22 % less,
       9.75 mA; one tail finger less, 9.79 mA), each leaving high-gain S21 at ss_hot at or under
       14 dB on the drawn core (*Design failures*, section *The fourth pass*). The finger taken off
       the buffer went to stage 2 for low gain's compression at ss_cold instead (M4 110 um).
     - **Not met.** Row supply_current_tt at 10.52 mA: 10.25 mA at tt (12.30 mW); least high-gain
       S21 at ss_hot 14.20 dB on the baseband card and 17.33 dB on the RF card, at least 14 dB on
       both. Open as current_budget.
   * - F7
     - A cut at ld alone is neither flat nor matched.
     - medium
     - The cut is split: Rld, 110 ohm rppd, with Mld (50 um PMOS, source at vdd) from ld to vdd
       takes most of the step, ahead of M3; stage 2's rsil shunt on out2 (Rsh 85 ohm, Csh1 0.34 pF,
       Msw 60 um) takes the rest (F11); Rby (0.9 kohm rppd) with Mby (10 um PMOS), both ends near
       vdd, bypasses part of Rfb in low gain so that S11_LG holds. The review's split (about 150 ohm
       at ld, 200 ohm at out2 behind a large block) was tried as about 200 and 70 ohm behind 5.4 pF:
       40 to 48 ps, but the step reached 14.05 dB at 3.1 GHz (ff_cold, RF card) and low gain
       compressed at -21.0 dBm at tt on the schematic, so more of the step was moved to ld, which
       costs delay (*Design failures*, section *The fourth pass*). Low gain's compression was rerun.
     - Match and compression met, delay not (F2). s11_lg -9.57 dB (ss_cold, baseband) and
       -10.47 dB (ff_cold, RF in threes); -9.57 dB or lower on all five netlistings of
       `make netlistings`. p1db_lg_over_hg 8.96 dB (ff_cold), p1db_lg_corners -19.56 dBm
       (ss_cold). Steps 10.80 to 13.51 dB across the band on both cards; ripple_lg 1.34 and
       1.41 dB; delay_step 55.3 to 75.5 ps (baseband, missed) and 40.0 to 49.6 ps (RF).
   * - F8
     - A switched resistor against Ld's fixed loss spreads the step over the corners.
     - medium
     - Rld in rppd (100 to 119 ohm over the resistor corners, flat over temperature); Mld at 50 um,
       about 30 to 60 ohm on over the corners, a third of the cut, its spread counted in the step;
       Msw at 60 um (about 17 ohm). ff, 1.32 V, -40 C, res bcs is a sign-off corner, ff_cold_bcs, in
       signoff/jonra.toml, signoff/jonra_rf.toml and signoff/jonra_core.toml: every row but
       step_4g_centred runs there.
       The planted fault ld_cut_rsil (Rld drawn in rsil) is caught by step_4g_centred.
     - 4 GHz step over the five corners 11.90 to 12.81 dB (baseband) and 12.07 to 13.07 dB (RF),
       largest at ff_cold_bcs, where gain_step's locked 10 to 14 dB holds on both cards and every
       other row holds except delay_step on the baseband card (59.4 ps). ld_cut_rsil: 16.40 to
       20.57 dB, caught at each of step_4g_centred's four corners. At the hot crossings the step is
       lowest: 10.82 dB at 4 GHz and 9.94 dB at 3.1 GHz at ss_hot_wcs (`make crossings`).
   * - F9
     - One instance a finger is the RF card's most lenient netlisting: grouped in threes, K_HG
       0.594 and S11_LG -5.21 dB; one instance a device, K_HG 0.575.
     - high
     - The RF configuration signs off the three-finger regrouping (`make rf-netlist`:
       scripts/rf_netlist.py groups fingers of one gate, drain and source pair, bulk and size in
       threes, a remainder joining the last group, with rfmode=1); the other netlistings are
       recorded. Two planted slips of the writer are caught: ng left out by s21_hg on the RF card,
       and widths left per finger by the writer's tests.
     - signoff/jonra_rf.toml as F1; `make netlistings`, worst of four corners, before the
       stabilising revision: K_HG 1.288 (baseband per finger), 0.794 (RF per finger), 0.845
       (baseband in threes), 0.594 (RF in threes), 0.575 (RF one instance a device); after it:
       2.294, 1.323, 1.294, 1.250, 2.835, and S11 at most -8.09 dB in both ranges on all five, in
       the datasheet's *Device models*; tests/test_rf_netlist.py.
   * - F10
     - The RF card's non-quasi-static channel slows transients about fourfold.
     - medium
     - The RF configuration's op bench starts from the operating point and runs 300 ns a range
       (benches/op_rf.spice); the other decks are short enough as they are.
     - `signoff run signoff/jonra_rf.toml` took 214 s on 8 cores, its longest deck p1db at about
       190 s; the whole of .ci/run took 551 s on a clean clone with all three configurations, and
       523 s after the stabilising revision (its RF spec group 213 s). With the fourth pass's fifth
       corner, ff_cold_bcs, and its new sp rows, .ci/run took 648 s on a clean clone beside the
       locked copy, with an empty HOME (the RF spec group 281 s).
   * - F11
     - Moving the whole step off stage 2 departs from the specification's rsil shunt on out2.
     - low
     - Stage 2 keeps its RANGE-switched rsil shunt load on out2, which sets part of the step: Rsh,
       rsil 0.5 x 5 um (85 ohm at tt, 60 to 124 ohm over the corners and temperature), Csh1, one
       15 um cap_cmim (0.34 pF), and Msw, source at vss. It is not resistive through its block as
       the review proposed: Csh1 is 151 ohm at 3.1 GHz and 98 ohm at 4.8 GHz, most of the branch's
       impedance, because with a 0.72 pF block the rsil's drift put the 4 GHz step at 14.0 dB at
       ff_cold_bcs (*Design failures*, section *The fourth pass*).
     - The step rows above; the schematic (cells/jonra_stage2.sch). The shunt's share shows in the
       planted fault switch_width (Msw at one finger's width): low-gain S21 at 4 GHz moves 0.54 to
       1.38 dB from the committed model, and model_s21_lg catches it at ss_hot and ss_cold.
   * - F12
     - Small facts: ld sits 66 to 71 mV below vdd; the PMOS RF card keeps its fringe with rgo
       22 ohm and rshg 20; only the netlist's capacitor lines are Magic's under the RF card.
     - low
     - The RF card's facts are stated in the datasheet's *Device models*; ld's drop (1.13 V at tt
       in the datasheet's *Blocks*) is counted when a shunt to vdd is added.
     - The datasheet's *Device models*.
   * - F13
     - No selectivity below the band: 2.4 GHz gets 1.5 dB more gain than the band's least at tt.
     - medium
     - Cc1 at 11.5 um (0.2 pF) with stage 2's input resistance high-passes below the band; the
       damped decap and the damping of the 0.8 GHz loop remove the low-frequency peak. Not a full
       cure: 2.4 GHz still gets up to 0.45 dB more gain than the band's least at ff_cold on the
       baseband card; a larger Cc1 raised the step over 14 dB, so it was not spent there.
     - The sp bench prints reject_0g7_db, reject_1g7_db, reject_2g4_db and reject_5g1_db, recorded
       at every corner on both cards in the datasheet (not gated): baseband +4.6 to +5.2, -0.03 to
       +0.90, -0.45 to +0.48, +1.09 to +1.54 dB; RF card +4.2 to +5.7, +0.38 to +0.81, +0.19 to
       +0.54, -0.94 to +0.34 dB (before: -1.5 dB at 2.4 GHz at tt, -2.4 dB at ff_cold). The fourth
       pass lost part of it: at 2.4 GHz -0.65 to -2.06 dB on the baseband card and -1.38 to +0.35 dB
       on the RF card over the five corners (the datasheet's *Blocker rejection and reverse
       isolation*).
   * - F14
     - Each K dip has its own mechanism: output reflection with gain at 0.8 GHz, the reverse path
       through Rfb and Cfb near 6.7 GHz.
     - high
     - Reruns of the sign-off's extracted sp folders found a third mechanism under both dips: the
       buffer's output current returns through the 0.2 nH VSS lead and moves vss by about a fifth
       of RFOUT's voltage near 7 GHz, which Ccas put on M2's gate (with that lead at 1 pH, S12 fell
       to -55 dB and K rose above 12 from 3 to 16 GHz). Fixes: Ccas's bottom plate on VSSRF through
       a new core pin; all 34 decap units through the 4 ohm damping resistor, which damps the supply
       lead's resonance near 0.75 GHz; Lm at 1.4 nH. The planted fault decap_undamped (the damping
       resistor bypassed, in schematic and layout alike) is caught by k_hg.
     - Rows k_hg and k_lg in both configurations: least K_HG 2.294 (baseband) and 1.250 (RF in
       threes, ff_cold, 6.45 GHz); K from 0.6 to 1 GHz above 4 on all five netlistings; the sp bench
       prints S12's most over 0.1 to 20 GHz: in band -32 to -37 dB, but a passive, nearly
       reciprocal peak near 11 to 12 GHz of -5.9 to -8.9 dB (baseband) and -10.8 to -13.7 dB (RF),
       where S21 is about -9 dB, which comes with Ccas's path to VSSRF; recorded in the datasheet,
       not mended.
