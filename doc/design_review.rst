NILDA design review findings
============================

Four review rounds broke the plan, the first circuit, the signed-off macro and its RC-extracted
successor, one the plan for drawing the coils (section 7), and a fifth the plan for the RF pads,
the ESD clamps and CI's time (section 8); each finding below is
given with its failing case, its severity, the fix (or the reason there is none) and the test or
run that covers it, with its result. "Sign-off run" is ``signoff run signoff/nilda.toml`` of
2026-12-24 03:40 UTC on the extracted core (Magic, capacitance only, commit 5fd6786), in which
every row was met. "Model bench" is ``signoff sim signoff/nilda.toml model`` of 04:20 UTC with
the cubic fitted at 1 dB (the code of commit 67f2ad3). The CI run of 04:29 UTC (``.ci/run`` on a
clean clone of commit 5bf75fa) read the same figures, ended SIGNOFF PASS on both configurations
and caught all four planted faults. "Crossings" is ``make crossings`` of
01:14 UTC and "ron" is ``make ron`` of 01:15 UTC, both on the schematic. Severity is high where
a locked row would fail, medium where a budget or a measurement would be wrong, and low where
only margin is at stake.

1. Findings of the first round
------------------------------

The first round was held on the plan before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR1
     - Port sources carry their own 50 ohm, so an extra source and load count twice (S21 7 to
       9.5 dB low); a port as noise source is noiseless; a source at 85 C reads NF 0.4 dB off.
     - high
     - Ports are the sp deck's only terminations; the noise deck has a noiseless 50 ohm source
       whose 290 K share is added in meas.noise_post.
     - tests/test_meas_sp_deck.py and tests/test_meas_noise.py on a matched 6.02 dB pad.
     - S21 -6.02 dB, S11 below -40 dB, mu 4.00, NF 6.133, 6.726 and 5.330 dB at 27, 85 and
       -40 C. Pass.
   * - DR2
     - The mirror's reference diode at another VDS than M1 and M3 puts stage 1 about 30% low
       and stage 2 up to 1.8 times high.
     - high
     - Stage 1's replica is cascoded on VCAS with a copy of Ls's DC drop; stage 2's replica
       runs at VG3 plus a follower's VGS; each replica has the finger width of its stage device.
     - Supply bench in the sign-off run at every corner.
     - Power 9.87 mW at tt. Stage 1 4.78 to 5.88 mA (-4% to +18%), stage 2 2.16 to 3.15 mA
       (-14% to +26%). The +-15% budget is missed at ff_hot (finding R4).
   * - DR3
     - Scaling the spiral by k does not hold its one-port Q; a Q test of 4.5 +- 0.1 fails on
       the specification's own coil.
     - medium
     - Series Q kept as the law; tanks and matches sized from the one-port table.
     - tests/test_spiral.py; size/tables/coils.txt.
     - w L / Rs = 4.48 at every k; one-port Q 4.454, 4.162, 3.798 and 3.351 at k 0.3, 1, 1.5
       and 2. Pass.
   * - DR4
     - A log sweep has no point in the band, and a Touchstone file cut at a line end loads.
     - medium
     - Band figures from ``sp lin 17 2.40g 2.48g``; a 1981-point wide sweep; the reader checks
       start, stop, count and rising frequency.
     - tests/test_meas_touchstone.py.
     - Files cut at a line end and mid-line, without an option line, with a NaN or without the
       band edges each fail. Pass.
   * - DR5
     - A wake figure read against an unsettled tail reports 0.82 us for a 1.08 us wake.
     - high
     - Final gain only from a flat tail (last two 100 ns windows within 0.05 dB); t_wake is the
       last exit from the 1 dB band.
     - tests/test_meas_wake.py; the wake record now ends 0.6 us after start, about 450 ns after
       EN, and the rule still applies.
     - Known RC within 1%; records cut at 2 tau fail; a dip gives the re-entry time. Pass.
   * - DR6
     - At ss_cold a 0.13 um NMOS switch at a 0.6 V node has no gate drive.
     - high
     - L = 0.5 um transmission gates for PRE and the IREF cut-off.
     - Ron at ss_cold (ron); wake row at ss_cold (sign-off run).
     - PRE gates 1.51 and 1.45 kohm (in series with 3 kohm), IREF cut-off 5.87 kohm with 110 mV
       across it. Wake 77.2 ns at ss_cold. Pass.
   * - DR7
     - A clocked sequencer draws about 13 uA at 40 MHz, against a 5 uA power-down row.
     - medium
     - The sequencer is soft IP on VDDD with a clock-gated counter, reported apart from the
       macro's power-down row.
     - rtl bench counts gated-clock edges while idle; the flow bench (flow/run_flow.sh) reads
       the routed sequencer's power report with the idle activities set.
     - 0 gated edges while idle. Idle VDDD power 6.4 uW at 40 MHz (typical Liberty), the
       synchroniser's two flops and the gate's latch; stated in the datasheet, apart from the
       macro's power-down row (0.64 uA at ff_hot, VDD and IREF). Setup 11.13 ns, hold 0.10 ns,
       no route violation (sign-off run). Pass.
   * - DR8
     - VCAS had no wake path.
     - high
     - PMOS header from VDD on ENB.
     - Bias bench at the crossings.
     - VCAS within 2 mV 1.8 to 3.1 ns after EN; header Ron 101 ohm at tt. Pass.
   * - DR9
     - Leakage at ff_hot was estimated at 4.5 to 6.5 uA against 5 uA.
     - high
     - Each device budgeted at its power-down bias; long-L followers cut from VDD in power-down.
     - Supply bench at ff_hot (sign-off run).
     - 0.635 uA at ff_hot, 0.60 to 0.64 uA at the hot crossings. Pass.
   * - DR10
     - The 2.45 GHz transient three times a corner could push CI past 30 minutes.
     - medium
     - One wake run a corner, 50 RF fingers, the tone from the wake request and a 0.6 us record;
       the model bench fits its RC from a baseband bias transient without a tone, its gain from
       .sp and its cubic from one 80 ns stepped-amplitude run; faults aim at short benches.
     - Run minutes a bench and corner, deck and command benches, printed by ``make test``
       (meas/cpu_table.py).
     - CI run: wake 11.3 to 12.4 run-minutes a corner, model bench 2.5 to 3.1, flow 1.3 on two
       threads, every other bench under 0.9 a corner; 80 run-minutes, 13.4 min wall for the
       macro's run on 8 cores, 898 s for the whole of ``.ci/run``. Pass.
   * - DR11
     - During PRE the bias nodes are charge-limited: 50 uA into 7.5 pF takes 90 to 130 ns.
     - high
     - The replica followers source the charge; Rp1 and Rp3 (3 kohm) charge Cin and Cc
       through the PRE gates.
     - Wake row at every corner (sign-off run); the wake curve in the README.
     - t_wake 37.8 to 77.2 ns with the 200 ns PRE pulse. Pass.

2. Findings of the second round
-------------------------------

The second round was held on the first circuit, with its schematic in hand.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - The PRE gates tied G1 and G3 to the bypassed bias nodes, the gain read 5 dB low for the
       whole pulse, and t_wake was 202 ns at every corner, slower than with PRE held low.
     - high
     - 3 kohm rppd (Rp1, Rp3) in series with each PRE gate, so no switch loads G1 or G3 with a
       bypass while PRE is high.
     - Wake row and release step at every corner (sign-off run); ``make wake-nopre`` at tt and
       ss_cold.
     - t_wake 37.8 to 77.2 ns against the 100 ns budget; the gain is within 1 dB while PRE is
       high; release step 0.002 to 0.009 dB (0.18 to 0.31 dB on the schematic). PRE held low
       (``make wake-nopre``, 01:49 UTC, extraction): 150.1 ns at tt, 195.1 ns at ss_cold.
       Passed on that core. On the redrawn core, with the switches beside the RF gates (R8),
       the RC sign-off run reads 90.3 to 200.6 ns and release steps 0.44 to 0.99 dB: the
       100 ns budget is missed at tt and the fast corners and stands in signoff/pending; the
       wake rows pass. Repaired in the fourth round (R13, W1): 43.2 to 82.5 ns and release
       steps 0.022 to 0.048 dB in the fourth round's CI run.
   * - R2
     - The design was centred on a model that extraction does not use, and the RF model's
       transient cost was unknown.
     - high
     - M1 alone carries rfmode=1 (M2's gate is AC ground; M3's RF model moved S21 by 0.7 dB at
       tt, against 11 dB of margin). M1 is 50 fingers of 6 um, which halves the RF fingers of
       the wake transient. Lg (6.8 nH) and Cd were set on the extraction; Cin's bottom plate
       is on the pad side.
     - sp and noise rows on the extracted core (sign-off run); readings at tt in the README,
       section 2.3.
     - Extracted core at tt: S21 22.62 dB, S11 -15.8 dB, NF 1.45 dB; the RF model moves S21 by
       0.9 dB and S11 by 4.5 dB against the plain model on the same extraction. Wake
       9.8 run-minutes at tt, against 22.8 with 100 RF fingers and a 0.7 us record.
   * - R3
     - A loop-gain run of the bias block alone reads 15 deg low, and a flat extracted core has
       no place for a probe.
     - medium
     - Follower gates are core ports (FG1, FG3), joined to X1 and X3 in the top cell; the loops
       bench breaks the join with a Tian probe on the whole macro.
     - Row bias_loop_stability (sign-off run); tests/test_meas_loops.py.
     - Least margin 70.0 deg (ff_cold), 68.9 deg at the crossings; DC loop gain 23.5 to 33.7
       dB (loop 1) and 21.9 to 24.4 dB (loop 3). Pass. With 1 pF bypasses loop 3 read 59.9
       deg at tt, so Cb1 and Cb3 were halved.
   * - R4
     - At ss_cold the stage-2 PMOS copy had 89 mV against a vdss of 145 mV, stage 2 ran at
       1.99 mA and loop 3's DC gain was 4 dB.
     - high
     - PMOS copies at 8 um fingers and 4 uA each (vdss 120 mV), followers 160/2 um on 2 uA,
       M3 at 106 um to lower VG3.
     - Supply bench (headroom, stage currents) in the sign-off run; ron at the locked corners.
     - VDD - X1 193 mV and VDD - X3 180 mV at ss_cold against 170 mV. Pass. Stage currents
       within +-15% except stage 1 at ff_hot (+18%) and stage 2 at ff_hot (+26%): missed after
       three attempts (doc/failures.md, 10), because the stage-2 replica runs 0.2 to 0.5 V
       below M3's VDS.
   * - R5
     - mu' tends to 1/abs(S11) of a nearly lossless input, so 1.05 cannot be met at 0.1 GHz.
     - low
     - The locked row (mu > 1 from 0.1 to 10 GHz) is kept; the sp bench prints mu from
       0.5 GHz (mu_min_0g5).
     - sp bench (sign-off run).
     - mu 1.0075 to 1.0079 (locked row met). From 0.5 GHz the least mu is 1.0083 to 1.0093,
       at 10 GHz, against the 1.05 budget: missed. At 10 GHz the board's Lg is 427 ohm in
       series with a nearly reactive chip input, so abs(S11) is 0.99; 1.05 needs about 70 ohm
       of input resistance at 10 GHz, which the amplifier cannot add without spending it in
       band too.

3. Findings of the third round
------------------------------

The third round was held on the signed-off macro, read as drawn, with Magic's resistance
extraction of the same GDS. The locked limits now extract nilda_core with its wiring resistance
(``[library] parasitics = "rc"``). "RC sign-off run" below is the run of ``signoff run
signoff/nilda.toml`` inside ``.ci/run`` on a clean clone of commit f6ae735 (2026-12-24 15:06 UTC, both configurations SIGNOFF PASS) (resistance and
capacitance extraction); "wiring" is ``make wiring`` at tt on the final layout, which reads the
sp and noise benches on the RC extraction and on a capacitance-only extraction of the same GDS
(design/nilda_conly.toml). R10 to R12 and the lesser observations of this round (section 5) were
repaired after that run; their rows name "the CI run", ``.ci/run`` on a clean clone of commit
2a1e0e2 (2026-12-24 22:30 UTC, both configurations SIGNOFF PASS), and the unit tests or runs outside CI that show each repair.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R6
     - Signed off on capacitance only: with the RC extraction the old core read S11 -7.86 dB at
       ss_hot (row -8 dB), S21 16.9 to 20.0 dB and NF 2.17 dB at tt; M2's gate reached its
       bypass through 237 ohm.
     - high
     - The lock extracts with resistance. Cvb, 3.4 pF on M2's gate strap (0.64 ohm to the
       gates), is VCAS's whole bypass and Ccas is gone; RF nets on wide straps with via arrays;
       VDD pin at Cd's return and VSS pin on a TopMetal1 bus over M3's source strap, both on the
       north edge (doc/failures.md, 20, 21).
     - Every row at every corner on the RC extraction (RC sign-off run); ``make wiring`` at tt;
       the new fault tests/faults/vcas_bypass_far.patch (Cvb at the far end of VCAS's route,
       130 ohm away) on the S11 row.
     - S11 -10.80 dB at worst (ss_hot), S21 20.64 to 23.02 dB, NF 0.96 to 1.57 dB. Wiring at
       tt: S21 22.04 against 22.53 dB (C only), NF 1.254 against 1.189 dB. NF is within its
       0.1 dB budget; S21's 0.49 dB is over its 0.3 dB budget after three attempts and stands in
       signoff/pending (doc/failures.md, 23). The VCAS fault is caught by the S11 row: -7.05 to
       -6.76 dB over the corners. Rows pass; budget partly missed. On the fourth round's match
       (Cin 1.44 pF, Lg 8.2 nH) the fault reads -8.06 to -8.84 dB, inside the locked row, and is
       caught by the project's budget_s11_tt row (-8.61 dB at tt against -12 dB in the fourth
       round's CI run; doc/failures.md, 30).
   * - R7
     - M1's 50 gate fingers contacted at one end and fed from the west end of a 0.26 um Metal1
       bar: about 10.7 ohm drawn, 8.05 ohm from Cin to the gates in the extraction.
     - medium
     - Gates contacted at both ends; the low bar on a Metal1 to TopMetal1 strap fed from Cin
       over its whole length, the high bar on Metal1 and Metal2 joined to it at both ends of the
       device; M3's bar on a Metal1 to Metal5 strap fed from Cc over its length. The layout
       script computes the drawn gate resistance and fails above 2 ohm.
     - The script's table (``make gds``); effective resistance of the RC extraction from Cin and
       Cc to the gates; noise row.
     - Drawn: M1 0.80 ohm, M3 0.42 ohm. Extraction: Cin to M1's gates 0.62 ohm, Cc to M3's
       gates 0.89 ohm. NF 1.25 dB at tt (RC sign-off run). Pass.
   * - R8
     - With PRE low Rp1 was a 3.3 kohm shunt on G1 through P1's wiring and the switch's
       junctions: 0.23 to 0.36 dB of NF.
     - medium
     - Path ordered G1 - transmission gate - Rp1 - VG1 (netlist/nilda_bias.sp), the gate in the
       row beside G1 with its own well tie, and the same for G3.
     - Noise row; wake row and release step on the RC extraction; loops bench with PRE low and
       PRE high.
     - NF 0.96 to 1.57 dB. Loops: least margin 54.1 deg (ff_cold), PRE high and stage 2 the
       worst at every corner; PRE low 71.4 to 74.3 deg on stage 2. Wake 90.3 to 200.6 ns with
       release steps 0.44 to 0.99 dB (RC sign-off run): the switch's channel now sits on the RF
       gate while PRE is high, so R1's 100 ns budget is missed at tt and the fast corners
       (doc/failures.md, 24; in signoff/pending). Rows pass; budget missed. The fourth round
       reordered the path to G1 - Rp1 - switch - VG1 (W1); with PRE low it costs 0.006 to 0.019
       dB of NF (``make pre-nf``, schematic), and NF is 1.07 to 1.65 dB in the fourth round's CI
       run.
   * - R9
     - The replica's source route to Rsr (159 ohm) doubled its degeneration: stage 1 6.19 mA
       and 10.95 mW at tt.
     - high
     - Rsr beside M1r, Z1 on a via column over the replica's whole source strip and a Metal2
       strap to Rsr's contact row; Rsr's VSS end on the stage's tie bar.
     - Supply bench at every corner (stage currents, power row).
     - Z1 reads 5.1 ohm in the extraction (Magic puts the replica's source terminal at one end
       of its 6 um strip; the drawn strap is under 2 ohm) and Rsr's VSS end 2.6 ohm, against
       M1's 3.7 ohm a fiftieth. Stage 1 5.14 mA, power 9.66 mW at tt; stage 1 4.59 to 5.71 mA
       over the corners. Pass.
   * - R10
     - The model_gain row scored the model's S21 against the S21 it was fitted to: equal to four
       decimals at every corner, and 0.006 dB with the VCAS-header fault applied, so the row
       could not fail.
     - medium
     - The row now takes the largest error of three model gains (S21 from its fitted card, its
       settled gain in the wake bench, and its gain at -40 dBm in the level sweep) against the
       small-signal gain of the extracted macro at the lowest level (-40 dBm) of the compression
       transient, a run that sets none of the model's parameters (meas/model_fit.py,
       level_gain_db and gain_error_db; model/bench.py).
     - model_gain row at every corner (the CI run); tests/test_meas_model.py: the level gain of a
       known cubic, the larger error picked with unequal values in both orders and of either
       sign, no model gain, no tone or a NaN failing; with the pick changed from largest to
       smallest, 7 of its 8 gain-error cases fail. The VCAS-header fault
       (tests/faults/vcas_header_phase.patch) applied to a copy outside CI, model bench at tt.
     - The CI run: 0.0225 dB at tt, 0.0346 at ss_hot, 0.0382 at ss_cold, 0.0147 at ff_cold and
       0.0098 at ff_hot, each the model's S21 against the extraction's gain at -40 dBm (limit
       0.5 dB). With the fitted gain itself set 6.02 dB low in a copy of model/bench.py (commit
       e377f1b, model bench at tt, outside CI) the row reads 6.008 dB and is missed, so the row
       can fail. With the VCAS-header fault at tt the row reads 0.022 dB (model S21 22.035 dB,
       transient gain 22.013 dB), against 0.023 dB without it: the model is fitted again on the
       faulted circuit and follows it. The row holds the model to transistors it was not fitted
       to; circuit faults are caught by the circuit's own rows (this one by the power-down row).
       Pass.
   * - R11
     - The READY-after-gain check ran the model on a typed-in tau (40 ns, "above the slowest
       fit") and the model's tt defaults, so a slower macro passed unchanged; on the RC core the
       fit read 48.9 ns at ss_cold.
     - medium
     - The check runs inside the model bench at each corner: bench/sequencer_gain.sp takes the
       corner's fitted card, the sequencer in d_cosim with the kit buffers drives it, and
       model/sequencer_bench.py prints the margin from READY's rise to the model's gain within
       1 dB of final. Two project rows in signoff/nilda.toml hold it: ready_after_gain (margin
       above 0 ns) and ready_bench (no failed check). The Icarus bench and its reset test are
       unchanged.
     - The two project rows at every corner (the CI run); tests/test_model.py: the same deck on
       a card with tau 30 ns passes with its gain at 2.2 tau and a margin of 900 to 1000 ns, and
       one with tau 600 ns fails (READY before the gain).
     - The CI run: READY 946.6 ns after the model's 1 dB point at tt, 914.0 at ss_hot, 891.5
       at ss_cold (tau 48.9 ns), 960.5 at ff_cold and 960.9 at ff_hot; 17 pin checks at each
       corner, none failed. The first CI run of these repairs (commit e377f1b) gave both rows
       no value at ff_hot: the deck's 20 ps record read the ideal source 1 % uneven after EN and
       meas/wake.py refused it; the deck now records at 10 ps (doc/failures.md, 26).
       tests/test_model.py passed in the CI run. Pass.
   * - R12
     - Removing the conjugate in mu's formula passed all 35 S-parameter tests and read mu 0.05
       on the real sweep.
     - medium
     - A lossy two-port with reactive elements, a series 3 nH inductor with 4 ohm and a shunt
       1 pF capacitor with 2 mS, at 2.45 GHz in 50 ohm: mu 1.0907 and mu' 1.0717 worked by hand
       in the test, and the same least mu found again by sweeping every passive termination,
       each with the ports in both orders.
     - tests/test_meas_sparams.py (test_mu_of_a_lossy_reactive_two_port_by_hand and
       _by_its_reflection_circles); the conjugates removed from meas/sparams.py in a copy.
     - Without the conjugates the formula reads 0.73 and 0.84, and all four cases fail (pytest
       -k reactive, 2026-12-24, on a copy of commit 68d6b17). Pass.

4. Lesser observations
----------------------

The lesser observations of the first round were taken in as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 30 25 20

   * - observation
     - fix
     - test or run
     - result
   * - A pure cubic folds back above its own P1dB, and a3 should be fitted at 0.2 dB
       compression or less.
     - The model's cubic is held at its peak beyond it. a3 is fitted at 1 dB, not 0.2 dB: the
       transistors compress faster than a cubic, and a 0.2 dB fit put the model's P1dB 4 dB
       high (doc/failures.md, 19).
     - tests/test_model.py (clamp, two-tone of a cubic); tests/test_meas_model.py (fit of a
       known cubic); ``make model-curves`` at tt.
     - The clamp holds the output at 2/3 a1 x_peak within 1%; a known a1 and a3 come back
       within 1%. Model IIP3 -9.18 to -7.17 dBm (model bench of the CI run). Pass.
   * - A failed .meas keeps its old value.
     - The model bench takes no figure from .meas: each is measured in Python from a written
       record, and a missing or garbled record fails the bench.
     - tests/test_meas_model.py (records cut short, with a NaN, without an EN edge).
     - Each must fail, and does. Pass.
   * - d_cosim bridges default to 1.0 V and 0.5 V.
     - Bridge levels from vddd, reset held low through the operating point, EN checked before
       the wake edge.
     - Wake bench (en_before_mv); the sequencer's d_cosim bench around the model.
     - EN 0.005 mV at most before the edge (wake bench of the CI run); 605 checks of the
       rtl bench's d_cosim runs and 17 a corner in the model bench's READY deck pass (the CI
       run). Pass.

5. Lesser observations of the third round
-----------------------------------------

The lesser observations of the third round were taken in as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 30 25 20

   * - observation
     - fix
     - test or run
     - result
   * - tests/test_rtl.py ran the sequencer bench again and judged the logic rows and the PRE
       counter fault, which the sign-off already runs and judges.
     - Those tests are dropped. What stays tests the project's own bench: a bench that cannot
       run fails, four RTL mutants written to a copy are caught, and the d_cosim demo runs.
     - tests/test_rtl.py (the CI run); the logic rows and the PRE counter fault in
       ``signoff run`` (the CI run).
     - 257 unit tests passed in the CI run, tests/test_rtl.py among them; the logic rows met and
       the PRE counter fault caught (149 failures) by ``signoff run``. Pass.
   * - Machine paths in the Makefile, .ci/run, the layout script and a test's fallback.
     - The Makefile, .ci/run, the layout scripts and the tests require PDK_ROOT and PYTHON_EXE
       and stop with a one-line message naming the variable; the flow gets a temporary folder
       of its own in its work folder; doc/failures.md quotes no machine path.
     - ``git grep`` for absolute machine paths; ``make gds`` and ``.ci/run`` with each variable
       unset (2026-12-24, commits e377f1b and 93afa7e).
     - No machine path in a committed file. Each run stops at once with "PDK_ROOT (the folder
       that holds ihp-sg13g2) is not set" or "PYTHON_EXE (KLayout's Python) is not set". Pass.
   * - The README's source column said extraction where the sign-off labels the wake and
       function rows schematic (the kit's sequencer buffers have no layout).
     - The source column gives the sign-off's label, and a sentence beside the table says why
       those rows are labelled schematic while their core is the same extraction.
     - README section 3.1 against the sign-off's report of the CI run.
     - The labels agree. Pass.
   * - The bias bench has no row, so CI never runs it, and the documents did not say so.
     - README 3.2, doc/crossings.md and the datasheet say so where its figures are quoted, with
       the run that made them (``make crossings`` on the schematic, 2026-12-24 01:14 UTC,
       commit c86e77c). No row is added: its settling figures are budgets of the plan, and the
       wake bench's rows judge the settled amplifier.
     - Reading of the three documents.
     - Said in each. Open as a budget: no run on the extracted core is recorded.
   * - The bias settle test used identical node columns, so swapping them passed.
     - The known record gives each node its own time constant and final value, and the test
       runs with the columns in both orders.
     - tests/test_settle.py (test_bias_figures_on_a_known_record, both orders; the CI run).
     - Pass in both orders.
   * - Loops with PRE high read 52 to 58 deg at every corner, and no bench ran that case.
     - The loops bench breaks each replica loop with PRE low and with PRE high; the row takes
       the least margin of both.
     - Loops row at every corner (the CI run).
     - The CI run: least margin 54.1 deg (ff_cold, stage 2 with PRE high); with PRE high stage
       2 reads 54.1 to 66.1 deg and stage 1 67.7 to 86.0 deg, with PRE low 71.5 to 87.6 deg.
       Pass.
   * - The README's first command was not on its first screen, and its use, results and files
       were mixed.
     - The first command is in the opening paragraphs; the Use section follows the block
       diagram and shows one bench at one corner by hand, with where its deck, log and figures
       land; the results keep the rows table and point to the datasheet for the rest.
     - Reading of README.md.
     - Done.
   * - Netlists opened with comments that summarised the ports and held experiment histories.
     - One short reason beside each device; the opening summaries are dropped; the histories
       are in doc/failures.md (the larger Rb1 is its entry 25).
     - Reading of netlist/; LVS of the drawn core and every row (the CI run), since only
       comments changed.
     - LVS matched and every row met in the CI run. Pass.

6. Findings of the fourth round
-------------------------------

The fourth round was held on the RC-extracted core that had every locked row met, read against
the wake budget it had given back. "The fourth round's CI run" is ``.ci/run`` on a clean clone of
commit 07fa13e (2026-12-25 02:28 UTC, empty HOME), in which both configurations ended SIGNOFF
PASS, the lef check applied and every planted fault was caught.
L1 to L4 are the round's findings on the plan for the low-gain mode, built since with the fixes
and results below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R13
     - With each transmission gate on its RF gate, the gain read 0.7 to 1.0 dB low for the whole
       PRE pulse at tt and the fast corners: t_wake 199.7 to 200.6 ns there, 90.3 and 109.5 ns
       at the slow corners, release steps 0.44 to 0.99 dB, and at tt a tone at 2.40 GHz read
       57.4 ns, so the figure sat on the 1 dB line. No row failed (the locked wake rows allow
       1000 and 300 ns).
     - high
     - W1's re-pick and reordered path. Once met, the wake and release budgets became the
       project's rows budget_wake (at most 100 ns) and budget_release (at most 0.3 dB) in
       signoff/nilda.toml, read from the wake bench at every corner (doc/failures.md, 27).
     - Wake row, budget_wake and budget_release at every corner (the fourth round's CI run); the
       tt deck with the tone at 2.40 GHz, which no figure was set on (``signoff sim`` at tt,
       2026-12-25, the design of commit 5e56273).
     - t_wake 57.1 (tt), 72.2 (ss_hot), 82.5 (ss_cold), 46.9 (ff_cold) and 43.2 ns (ff_hot);
       release steps 0.022 to 0.048 dB. At 2.40 GHz: 57.16 ns, release 0.032 dB, against 57.05
       ns at 2.45 GHz. Pass.
   * - W1
     - With Cin at 4 pF G1's node was about 4.9 pF, a tau of 45 to 54 ns through Rb1 alone, and
       no resistive precharge path met both the 100 ns wake and the 0.3 dB release at ss_cold.
     - high
     - Cin 1.44 pF with the board's Lg at 8.2 nH (one E12 value), Ls at k 0.35 and Cex 29 fF
       for the match, so G1's node is about 1.9 pF (doc/failures.md, 28); the path G1 - Rp1 10
       kohm - switch (1 and 2 um, L 0.5 um) - VG1, so the RF gate sees the resistor alone
       (doc/failures.md, 27, 29). The wake bench prints G1's settle time (its period mean within
       2 mV of final), with tests on known answers in tests/test_meas_wake.py.
     - sp, noise and loops at every corner (the fourth round's CI run); the wake bench with the
       pulse at every corner and g1_settle_ns (same run); ``make wake-nopre`` at tt and ss_cold;
       ``make pre-nf`` (schematic, 2026-12-25).
     - S11 -14.51 to -12.17 dB (-10.80 before), S21 20.25 to 22.22 dB, NF 1.07 to 1.65 dB, mu
       1.0037 to 1.0041; loops 65.6 deg least (stage 2, PRE high, ff_cold). G1 within 2 mV of
       final 58.6 to 113.7 ns after EN. With PRE low the path costs 0.006 to 0.019 dB of NF.
       PRE held low (``make wake-nopre``, 02:27 UTC, commit 07fa13e): 81.6 ns at tt and 105.5
       ns at ss_cold, against 1 us. Pass.
   * - R14
     - Missed design budgets were not all in the list that CI prints: stage 2's current (26%
       over at ff_hot after three attempts), mu from 0.5 GHz (1.0071 to 1.0077 against 1.05)
       and loop 3 with PRE high (54.1 deg at ff_cold against 60) were missing from
       signoff/pending.
     - medium
     - signoff/pending holds stage2_current_budget, bias_current_budget, mu_budget and
       wiring_budget, each with its best figure and attempts; loop 3 with PRE high is met and
       is the project's row budget_loop3_pre_pm. The sequencer's bench around the model moved
       from meas/ to model/sequencer_bench.py, so meas/ imports nothing from the model.
     - signoff/pending as printed by the fourth round's CI run; budget_loop3_pre_pm at every
       corner (same run); a search of meas/ for imports of model.
     - Stage 2 2.12 to 3.14 mA (-15% to +25%), bias branch 0.240 to 0.272 mA, mu from 0.5 GHz
       1.0037 to 1.0041, wiring 0.438 dB of S21 at tt: each listed. Loop 3 with PRE high 65.6
       to 72.3 deg. No import of model in meas/. Pass; the four budgets stay missed.
   * - L1
     - None of the listed gain-step topologies can meet the low-gain budget: matched, RFIN is
       about 270 ohm in parallel with 0.5 pF behind the board Lg and G1 follows it through
       Cin, so M1's drive falls at most 4.5 to 6.5 dB, against 8.7 dB for compression at
       -10 dBm; steering or a tank de-Q leaves M1 at full drive, a shunt de-Q cannot reach
       the S21 or compression lines, a passive bypass reads S21 below 0 dB.
     - high
     - The hand analysis and the first runs (schematic, ss_hot and ff_cold first, then every
       corner, doc/failures.md 44): in the normal mode M1's fundamental current at -10 dBm is
       within 0.5 dB of linear, as its mean current rises with the drive rather than clipping
       at its 5 mA bias, and the compression sits at D1 (0.72 to 0.74 V of swing) and G3, so a
       shunt across the tank (Cq 3.5 pF and Mq 160 um, D1 to VDD) cuts the gain by about 16 dB
       and the swing after M1 with it; the tank's 170 ohm against the shunt's 7 ohm and 19 ohm
       of reactance gives 18 dB by hand. On the RC extraction M1's own current compressed
       0.9 dB at -10 dBm at ss_cold, so a weak gate-source shunt (Cg 0.2 pF, Rg 30 ohm, Mg
       24 um) takes 1.8 dB of M1's drive as well (doc/failures.md 49). A G1-S1 branch strong
       enough to make the whole step had cost 8 dB of NF for 7 dB of gain (failures 44).
     - The mode's rows in signoff/nilda.toml at every corner (low_s21, low_gain_step, low_s11,
       low_stability, low_p1db, low_nf), RC extraction, in the CI run of commit f45ff3d
       (2026-12-25 20:32 UTC).
     - Low-gain S21 2.09 to 4.61 dB, 17.07 to 18.39 dB below the normal mode; S11 -12.66 to
       -17.91 dB; least mu 1.0035; P1dB -8.52 (ss_cold) to -4.65 dBm; NF 4.88 to 8.10 dB.
       Pass; the goals for S21 (2 to 6 dB), S11 and NF are met, P1dB's (-5 dBm) only at
       ff_hot. The normal mode's S21 at tt costs 0.30 dB against the plan's 0.2 dB
       (signoff/pending, lowgain_normal_cost).
   * - L2
     - A mode change that moves a gate's DC level gets no precharge: the sequencer pulses PRE
       only after a wake, so G1 would re-settle through Rb1 alone (45 ns a tau at tt).
     - high
     - Both shunts reach the signal path through a capacitor (Cq, Cg), so no DC flows in them
       and no gate's or drain's DC level depends on the mode. A first, DC-coupled tank shunt
       moved D1 by 23 mV, which Cc would have passed to G3, and drew 0.04% more power
       (doc/failures.md 45).
     - The operating points of bench/low_dc.sp at every corner (rows low_dc_g1, low_dc_g3,
       low_dc_vg1, low_dc_vg3, low_power); the mode-change transient of ``make
       lowgain-tran`` (signoff/nilda_lowgain.toml), which probes G1, G3, VG1 and VG3.
     - DC levels within 2.4e-5 mV and the power the same to six digits (the inverters' leakage
       differs by 0.0005 to 0.0066 uW) in the CI run of commit f45ff3d (2026-12-25 20:32
       UTC). In the transient (``make lowgain-tran`` on commit 377887c, 2026-12-25 21:02 UTC,
       SIGNOFF PASS) each gate's level across a change within 0.37 mV, the gain within 1 dB
       3.2 to 10.3 ns after LOWGAIN's edge, the wake with LOWGAIN high 44.8 to 87.9 ns; G3's
       period mean swings by up to 20 mV for a while after a change to the normal mode, from
       the -20 dBm tone's own rectification, and returns with Rb3's tau. Pass.
   * - L3
     - The mode's transients would push CI past 30 minutes: a mode-change record and a
       low-gain wake cost about one wake deck each a corner.
     - medium
     - One transient a corner (a wake with LOWGAIN high, then low, then high), which took 25.6
       to 27.1 CPU-minutes a corner and runs as ``make lowgain-tran`` outside CI, its results
       recorded; the mode's sp, noise, DC and compression benches run in CI within
       bench/minutes.toml's 200 run-minutes (compression cut to five 30 ns levels).
     - CI's printed run-minutes and whole time (README 2.5).
     - The CI run of commit f45ff3d (2026-12-25 20:32 UTC, clean clone, empty HOME) took
       1,698 s, under 30 minutes, with ``make lowgain-tran`` running beside it at nice 19, and
       printed 172.6 run-minutes of 200; the mode's benches 34.4 of them (compression 31.7).
       Pass.
   * - L4
     - The example planted slip (swapped control phases) would be caught by the normal-mode
       rows, so it would show nothing of the low-gain rows.
     - medium
     - tests/faults/gain_shunt_capacitor.patch draws Cq 30 um square (1.35 pF against 3.5):
       it acts only with Mq on, so the low-gain S21 rises to 8.6 to 13.3 dB (schematic) and
       the normal mode moves by 0.01 dB.
     - The fault's entry in signoff/nilda.toml (fails = "spec:low_s21"), in CI.
     - Caught in the CI run of commit f45ff3d (the macro's faults 5 of 5), with every normal
       row passing on the unpatched tree; the fault's own run simulates the low_s21 row alone,
       so the normal rows on the patched copy were read on the schematic only (S21 within
       0.01 dB). Pass.

7. Findings of the coils plan
-----------------------------

One review of the plan for drawing the coils and the on-chip Lg found five faults (C1 to C5);
C6 was found on the drawn Lg after its sign-off. "The coils
runs" are ``signoff run signoff/nilda_coils.toml`` (board Lg, 2026-12-25 08:27 UTC) and
``signoff run signoff/nilda_coils.toml -D lg=onchip`` (drawn Lg on chip, 08:30 UTC) on the
sources of commit bde0cb1, the core extracted with its wiring resistance; both ended SIGNOFF
PASS. The coil figures are the model's of size/inductor.py, computed from the drawn segments,
through the coil bench (bench/coil.sp).

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - C1
     - Drawn coils in the macro's benches would replace the specification's coil model: the
       kit's inductor2 is unshielded and of higher Q, so every row would read better than the
       specified coil (on the variant's first run, S21 25.4 dB at tt, 4 dB over the macro).
     - high
     - The macro (signoff/nilda.toml) keeps the specification's pi model; the drawn coils are
       two variants in signoff/nilda_coils.toml (board Lg; drawn Lg on chip), with their own
       core: Cd 0.50 pF, Rd 184 ohm and Co 660 fF re-picked for the drawn Ld and Lo, and the
       stage 1 replica's Rsr (93 ohm) for the drawn Ls (netlist/coils/, doc/failures.md 37
       and 41). The macro's met design budgets are rows of the variants too. Both are recorded
       side by side in the README and the datasheet (section 14).
     - Both variants at every corner (the coils runs), the macro's configuration unchanged (the
       CI run that closes this work).
     - Board-Lg variant: S21 20.36 to 22.88 dB, S11 -15.39 to -12.19 dB, NF 1.05 to 1.74 dB, mu
       1.0035 to 1.0039, 9.67 mW at tt, stage 1 4.68 to 5.62 mA; the macro's rows as before.
       Pass.
   * - C2
     - Magnetic coupling between coils is invisible to every bench; at 60 um the review read S12
       near -45 dB through Ls and -36 dB with an on-chip Lg.
     - medium
     - size/coil_netlists.py computes the mutual of every pair of placed windings from their
       drawn segments (Greenhouse sum) and writes K lines at the decks' top level
       (netlist/coils/couplings*.inc); Lo is placed 342 um from Ls and 613 um from the Lg.
     - sp with and without the couplings at tt (the coils runs; the same decks with the K lines
       removed, ``signoff sim`` at tt, 2026-12-25 08:37 UTC, on a copy of bde0cb1); tests in
       tests/test_coil_netlists.py (sign, symmetry, fall with distance, Lo's distances).
     - Couplings k -0.0116 (Ls-Ld, 81 um), -0.0111 (Ld-Lo, 88 um), -0.0132 (Ls-Lg, 80 um),
       -0.0014 (Ls-Lo), -0.0006 (Lo-Lg). At tt, S12 -51.9 dB (board) and -50.8 dB (on-chip Lg)
       with them, -54.5 and -55.5 dB without; S21 +0.22 and +0.43 dB. mu above 1 at every
       corner. Pass.
   * - C3
     - Skin effect alone overstates Q: TopMetal2's crowding frequency is 0.5 to 1.2 GHz for 5 to
       10 um lines, and a dual-layer Lg's resistance would be understated up to 2.3 times.
     - medium
     - size/inductor.py adds Kuhn and Ibrahim's current crowding for every turn with a turn of
       the same sense outside it, the exact skin impedance of the conductor's thickness, the
       TopVia2 groups, the substrate branch, and the metal's temperature coefficient.
     - Unit tests (tests/test_inductor.py: Grover's bar and filaments, Greenhouse against
       Mohan's expression, the kit's drawn PCell, the kit's own EM result of a 2-turn octagon);
       the Lg's NF cost at every corner (the coils runs).
     - Drawn Lg (w 7.8, s 5 um since C6): 6.58 ohm at DC, 8.24 ohm at 2.45 GHz, Q 9.3 at tt
       (8.4 at 85 C). The kit's EM case: Q 10.6 against its 12.6 (conservative, within the
       test's 20%); no published measured spiral was found to type in. NF cost of the on-chip Lg
       0.70 to 1.24 dB (the coils runs of 2026-12-26 15:21 UTC, commit 210dadb). Pass.
   * - C4
     - The Lg variant was not judged on stability, and a useful dual-layer Lg resonates inside
       the sweep.
     - high
     - The on-chip variant holds the stability row over 0.1 to 10 GHz with the Lg's model in
       place; its self-resonance cannot be put above 12 GHz at 9.8 nH on two layers, so mu is
       shown through it.
     - sp in the on-chip variant at every corner (the coils runs); the coil bench's lg_srf_ghz.
     - Self-resonance 6.64 to 6.67 GHz; least mu 1.0083 to 1.0084 over 0.1 to 10 GHz (the coils
       runs of 2026-12-26 15:21 UTC, commit 210dadb). Pass.
   * - C5
     - The kit's LVS deck would read a dual-layer Lg as a one-turn ring of about 0.35 nH.
     - medium
     - The Lg is its own cell with no IND marker and no inductor2 label, with a subcircuit of
       its own model (netlist/coils/nilda_lgs.sp). Its LVS, extraction and bench stand open as
       'tool:' rows in signoff/pending (doc/failures.md 36); ``layout/coils.py --check`` (make
       coils) compares the drawn metal and vias with the segments that the model is computed
       from.
     - ``signoff run signoff/nilda_lgs.toml``; ``make coils``; planted differences in
       tests/test_coils_layout.py (a cut TopMetal1 piece, a shrunk via array, a missing layer,
       an IND marker, a table that differs from the GDS).
     - DRC clean; the check passes on the build (XOR with the rebuilt segments under 0.01% of
       each layer's area, 16 of 16 vias) and fails on every planted difference. SIGNOFF OPEN,
       with its three 'tool:' rows. Open (tool).
   * - C6
     - Found after sign-off on a clean checkout of commit 5200553: the drawn Lg, w 10 um at
       s 2.5 um, broke the kit's TM2.bR (5 um beside a TopMetal2 line wider than 5 um over a
       parallel run of more than 50 um) in 11 places, flats and diagonals. The sign-off's DRC
       reported none: the kit's deck, run on a test cell, reports a wide bar beside a narrow one
       and not two wide bars side by side, and the Lg has no IND marker, under which the deck
       waives the rule.
     - medium
     - The windings 5 um apart at w 7.8 um in the same 240 um outer size and 2.5 turns a layer
       (layout/coils.toml): 9.78 nH at 2.45 GHz against 9.83, Q 9.3 against 9.1 at tt,
       self-resonance 6.7 against 6.1 GHz, a 4 x 4 TopVia2 array. layout/coils.py refuses a Lg
       whose drawn pieces, diagonals included, are wider than 5 um at a space under 5 um
       (doc/failures.md 51). The own rule script stays
       unwritten (rule_script in signoff/pending, with the deck's behaviour).
     - A one-off TM2.bR measurement of the cell in KLayout (2026-12-26): 11 pairs on the old
       drawing, at the places found, 0 on the new; ``signoff run signoff/nilda_lgs.toml``
       (15:33 UTC); tests/test_coils_layout.py (w 8 and w 5, whose diagonals are 5.006 um wide, at
       s 2.5 and w 5.01 at s 4.995 refused; w 4.99 at s 2.5 and w 8 at s 5 drawn); the coils runs of 2026-12-26 15:21 UTC (commit 210dadb),
       and the on-chip variant's run on commit 5200553, the old Lg (15:29 UTC).
     - 0 TM2.bR pairs; DRC clean, SIGNOFF OPEN on its three 'tool:' rows as before; the tests
       pass; both variants SIGNOFF PASS, the on-chip one with S21 19.40 to 22.15 dB, S11 -18.14
       to -14.88 dB and NF 1.79 to 3.01 dB (0.01 to 0.04 dB better than with the old Lg, S11
       0.25 to 0.64 dB less deep). The CI runs of commits 5d0735a (2026-12-26 15:40 UTC) and 0955e8e (16:18 UTC), each on a
       clean clone, read the same and ended SIGNOFF PASS on the macro, the core and both
       variants, wake 43.9 to 86.9 ns and release 0.041 to 0.069 dB as before.
       Pass.

8. Findings of the fifth round
------------------------------

The fifth round read the plan for the RF pads, ESD and CI's time by hand, with one DC run of the
kit's rail clamp. "The CI run" is ``.ci/run`` on a clean clone of commit dbb7281 (2026-12-25 15:16 UTC, empty
HOME, 8 cores), in which the macro, the core and both drawn-coil variants ended SIGNOFF PASS with
every planted fault caught. E1 to E5 are about the pads and the clamp on M1's
gate, which are not built yet; they stand open with the fixes the plan gives.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - T1
     - CI could not return under 30 minutes as planned: a clean-clone run of the drawn-coil
       landing (commit 652850b) took 2,055 s and printed 238 run-minutes, the macro's wake deck
       21 to 22 a corner while 16 ngspice processes shared the 8 cores, the unit tests 86 s and
       the faults 353 s after the benches.
     - medium
     - The wake deck's step was held near 7 ps by ngspice's trtol of 1 for XSPICE devices, not
       by its 10 ps limit: ``.options xtrtol=3`` and the wake request at 20 ns (EN near 80 ns,
       not 155 ns) cut its run by about 28%, the gain, t_wake and release within 0.031 dB,
       0.010 ns and 0.0015 dB at tt and ss_cold (doc/failures.md, 42); the supply deck's EN at
       1 us; the drawn core's, the variants' and the Lg cell's configurations beside the
       macro's at nice 19; the unit tests on four workers; every deck prints its CPU seconds
       and ``make test`` prints each bench's run-minutes against bench/minutes.toml (200 in
       all, 22 held for the low-gain mode's sp, noise, compression and DC-level benches).
     - The wake and supply comparisons at tt and ss_cold (and ff_hot for the supply) of
       doc/failures.md 42; tests/test_meas_cpu_table.py (CPU against wall time, a deck without
       its CPU line, garbled lines, a second CPU line, a bench without a budget, the bench over its budget flagged
       in both orders); CI's printed run-minutes and whole time on a clean clone.
     - 1,104 s on a clean clone (2,055 s before), 119.8 run-minutes against the 200 budgeted:
       the macro 92.5 (wake 9.7 to 10.2 a corner), the core 4.8, the variants 12.4 and 10.1;
       the unit tests 35 s, the faults 181 s, the background runs ended before the macro's.
       Every row held; against the CI run of 07fa13e the wake rows read 0.01 to 0.03 dB lower
       in gain and t_wake the same at its quoted 0.1 ns. Two runs before it hung in the sequencer's
       flow (a Yosys and yosys-abc deadlock at one path length), mended in flow/run_flow.sh
       (doc/failures.md, 43). Pass.
   * - E1
     - A rail clamp in the macro breaks the locked power-down row: the kit's nmoscl_2, simulated
       with the thin-oxide card, drew 14.0 uA at ff, 85 C, 1.26 V against the locked 5 uA.
     - high
     - None yet: the pads are not built. The plan puts no clamp in the macro; the chip's
       VDD-to-VSS clamp becomes an integration requirement in the datasheet.
     - The supply bench at ff_hot with the pad cells in; the datasheet's integration section.
     - Open: not built.
   * - E2
     - M1's gate oxide, not the pad, is the weak point in a zap: Cin passes 0.79 of a pad step
       to G1, so G1-S1 would see about 7 V in a 2 kV HBM zap.
     - high
     - None yet: the secondary clamp (the kit's antenna diodes on G1) is not built.
     - The HBM estimate's G1-S1 peak with the diodes in; S11 and NF rows held.
     - Open: not built.
   * - E3
     - RFIN swings 0.27 V at -10 dBm, not 0.1 V, so a 1 uA diode row at the low-gain deck's top
       level fails at the hot corners.
     - medium
     - None yet: the diode row is to sit at the normal compression deck's top level, and the
       low-gain deck holds it at -5 dBm.
     - The compression decks' printed diode current.
     - Open: not built.
   * - E4
     - The kit's LVS deck writes ESD devices in another terminal order than the kit's
       subcircuits, so a plain rename forward-biases a junction from VDD to VSS.
     - medium
     - None yet: the pad's extraction is to map the ports per device.
     - A unit test on one known diode; the pad cell's LVS.
     - Open: not built.
   * - E5
     - Substrate loss under an unshielded pad is invisible: the extraction ties its 40 fF to
       VSS without loss, and the scaled substrate branch costs about 0.07 dB of NF.
     - low
     - None yet: the pad's netlist is to carry the scaled substrate branch, or a grounded
       Metal1 shield is to be drawn under it.
     - The noise row at every corner with the branch or shield in; the NF cost recorded.
     - Open: not built.
