Design review
=============

The project answers each finding of the design review of the architecture (R1 to R11) and each case of the second review of the plan (S1 to S4) in the table below. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it. The changes that made the benches hold at the slow and fast corners went through two reviews, whose findings (V1 to V9, W1 to W7) follow in a second table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - One deck per bench reloads the combined models 21 times for nand3_1.
     - high
     - One cell deck of 20 instances with resistor switches, rewired by ``alter`` only.
     - ``test_one_model_load_per_cell``, ``test_rewiring_alters_only_the_two_switches_that_change``, the bench's ``model_loads`` figure, and the cost table in ``doc/budgets.rst``
   * - R2
     - ``m = 3`` on a kit cell triples its current but not its gate charge, so fanout 4 acts as fanout 2.
     - high
     - Fanout loads are separate instances in slots 1 to 3 of each stage.
     - ``test_fanout_two_is_slower_by_about_t1``, ``test_ceff_step_per_fanout_is_about_one_input_capacitance``
   * - R3
     - ``abc -liberty`` cannot map ``a & b`` with the seven cells alone.
     - high
     - nand2_1 and buf_1 are characterised in both libraries.
     - later issue, rows ``accord:cell:*/nand2_1`` and ``accord:cell:*/buf_1``
   * - R4
     - A release without Liberty stops ``signoff`` on a missing library.
     - high
     - ``models.no_liberty`` with ``[[bench]]`` and ``[[spec]]`` rows for the fanout-3 proof.
     - ``signoff run`` on ``signoff/hd.toml`` and ``signoff/hdll.toml`` in CI
   * - R5
     - One configuration per library judges the CI sample at corners it was never built for.
     - high
     - The CI sample and the committed library get separate configurations.
     - CI sample configurations exist; library configurations in row ``accord:release:library-configurations``
   * - R6
     - The budgets were estimates that the o21ai_4 rings alone exceed.
     - high
     - Budgets are measured and named by run; CI characterises inv_1 and nand3_1 only.
     - ``doc/budgets.rst``
   * - R7
     - A refinement cap of 19 points per axis drops hd inv_1 for missing a table target.
     - high
     - 1 % or 0.5 ps is a table target only, with up to 25 points per axis.
     - later issue, row ``accord:release:liberty``
   * - R8
     - CL0 and CL1 per edge give one input two capacitances.
     - high
     - Edge averages of T0 and T1, one value per arc.
     - later issue, row ``accord:model:cl0-cl1``
   * - R9
     - A pull-up window of 50 to 100 % of the output integrates into the zero of the current.
     - medium
     - Both windows are defined for both directions, and a window that meets a zero current fails.
     - ``tests/test_measure.py`` (resistor and constant-current hand values in both directions, zero inside and just outside the window)
   * - R10
     - The twin-ratio rule used W/L, so every pull-up of every twin was flagged.
     - medium
     - ELR against the width ratio, Ceff against the switched gate width, L and ``sa``, ``sb``, ``sd`` as columns.
     - later issue, row ``accord:release:findings``
   * - R11
     - The asymmetry rule on ELR flags hd inv_1 at 2.29 where its delays differ by 1.45.
     - low
     - The rule judges the ratio of the edges' T1 with the named window's ELR ratio beside it.
     - later issue, row ``accord:release:findings``; the run of ``runs/first-cells.md`` shows hd inv_1 with an ELR ratio of 2.29 (50 to 100 %) and a T1 ratio of 1.49
   * - S1
     - The plan let a class of arcs take twice the unseen-point bound, so an arc 9 % off would ship.
     - high
     - No wider bound exists. An arc past 5 % or 2 ps is left out and listed with its error (``doc/method.rst``, Accuracy gates).
     - fixed in the rules; the unseen-point proof comes with row ``accord:release:liberty``
   * - S2
     - CI has no stage or unseen-point data for committed cells, so a wrong T0 and T1 would ship under a green CI.
     - high
     - Stage delays and unseen-point results are committed beside each model file, and CI recomputes both gates for every committed arc.
     - not built yet, row ``accord:release:committed-proof-data``
   * - S3
     - A cell that misses at one corner drops out of the library configuration but stays in the other corners' Liberty, unjudged.
     - high
     - Every written cell is listed in its configuration, and a cell that misses at any corner is left out at all corners.
     - not built yet, rows ``accord:release:library-configurations`` and ``accord:release:whole-cell-rule``
   * - S4
     - Dropping only the slow conditional arcs of a21oi_2 leaves OpenSTA timing B1 with the fast state.
     - high
     - Any arc that misses a gate leaves its whole cell out, and the arc is listed with its error.
     - not built yet, row ``accord:release:whole-cell-rule``; ``accord elr a21oi_2`` shows the spread (below)

S4 was checked with ``accord elr a21oi_2 --library hd`` and ``--library sky130_fd_sc_hdll`` at tt_025C_1v80 and commit f6af954. The B1 pull-up ELR (50 to 100 %) is 6.908 kOhm in hd and 6.725 kOhm in hdll with ``!A1&!A2``, against 9.452 kOhm and 9.216 kOhm with either ``!A1&A2`` or ``A1&!A2``. The fast state is 27 % below the slow ones in both libraries, so a path timed with it alone would be optimistic by about that much.

Review of the corner and robustness changes
-------------------------------------------

The first review read the proposed ring, window, gate and job-control changes on the 20-instance deck and worked cases at ss_n40C_1v44 with short ngspice runs. It ran while the proposal was being built, and its findings were applied afterwards. The second review read the answer to V1 to V9 before that answer was built. Each reviewer had no part in the change. Every run named here used the kits' netlists at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The stage chain measured the first fall of stage 3 from the DC operating point, where the inner nodes of the nand3 stack hold their DC charge. hd nand3_1 C fall at ss read 200.63 ps on that edge and 191.54 ps on the next, so T0 + 3 * T1 missed by 5.15 % although it agreed with the fanout-3 ring within 0.2 %.
     - high
     - The chain is driven at the period of the arc's fanout-3 ring (W1), the gated stage delay is the second of each edge, and the first transition from rest is reported beside it and never gated (W2).
     - ``test_chain_at_the_ring_period_switches_as_the_ring_does``, ``test_stack_falls_slower_from_rest``, ``test_inverter_stage_has_no_history``; the runs of ``runs/first-cells.md``
   * - V2
     - The proposed ring rules left a run with one edge, or with edges but no acceptance, undefined.
     - high
     - One to three edges extend the run at the same step. Edges without acceptance extend it towards the 40-cycle limit.
     - ``tests/test_ring_plan.py``
   * - V3
     - Four start-up periods are far below the 10 to 23 periods that rings take at ss, so most ss rings need two or three runs. Holding the ring nets at alternating rails puts the first edge within 0.8 periods with figures equal within 0.001 ps, and cuts the hd inv_1 rings at ss from 39.3 s to 22.5 s.
     - medium
     - Not adopted here, because the architecture starts every ring at VDD/2 with a +10 mV offset and counts start-up apart. The saving is recorded for the issue that revises the rings.
     - ``doc/budgets.rst`` records the ss ring costs
   * - V4
     - With two edges, the measured period is the start-up interval, off by -7 % to +128 % at ss, and an accepted run could keep a step of P/305, which moved hd inv_1 fo4 by 0.08 %.
     - medium
     - The period is the median of the intervals after the first one and needs two of them. A run is repeated when the measured period is under 0.9 of the estimate, so no accepted run has a step coarser than P/360.
     - ``test_start_up_interval_does_not_set_the_period``, ``test_too_few_intervals_run_on_at_the_same_step``, ``test_step_margin_edges``
   * - V5
     - A first guess four times too short keeps its fine step through every extension and costs up to 4.5 times the time of a good guess.
     - medium
     - Partly adopted. A run with no edge keeps its step, because no period is known until edges appear, and a run with edges is repeated at the measured period only when the guess was long. The guess of each later fanout is scaled by (n + 1) / (m + 1) from the fanout m before it (W6). The fanout-1 guess from the ELR stays at 0.43 to 0.73 periods at the three corners, so fanout-1 rings run with a step of P/550 to P/930.
     - ``test_late_starting_ring_is_accepted_from_any_first_guess``, ``test_slow_ring_is_accepted_from_a_guess_four_times_off``
   * - V6
     - The sample configurations declared tt_025C_1v80 only, though ss and ff are built.
     - medium
     - ``signoff/hd.toml`` and ``signoff/hdll.toml`` declare all three corners, once V1 is fixed.
     - ``signoff run`` in CI
   * - V7
     - A failed or interrupted cell stays in ``cells.json`` with no raw data, and every later ``extract`` and ``prove`` of the folder exits 2.
     - low
     - Kept, because a cell of the run without raw data must fail the gate. The README says that such a cell must be run again.
     - ``tests/test_reference.py`` (a manifest cell with no raw data)
   * - V8
     - Half a sweep step (0.5 mV) is far wider than the real overshoot of V_H (0.5 nV at ss), so a level that an output drives past the rail would pass with a clamped current.
     - low
     - The issue's window rule stays. The logic levels of the held array must lie within 1 uV of the rails (S3 below), so no level past a rail reaches the window.
     - ``test_elr_window_end_within_half_a_step_of_the_last_point``, ``test_logic_levels_outside_the_rails_fail``
   * - V9
     - libngspice holds back SIGINT inside a transient, which ran on for 140 s and exited 0.
     - low
     - The parent kills each worker's process group with SIGKILL, and workers ignore SIGINT.
     - ``test_one_signal_ends_a_run``, which signals after the step bench, inside the rings
   * - W1
     - Driven with levels held for the slowest ring period, the chain's second fall still depended on the hold: 187.56 to 192.41 ps for holds of 0.25 to 2 times it (hd nand3_1 C at ss), 0.85 % off the fanout-3 ring.
     - medium
     - The chain is driven at the fanout-3 ring's period, or at the mean of the fanout-2 and fanout-4 periods in the ``signoff`` bench, which runs no fanout-3 ring.
     - ``test_chain_at_the_ring_period_switches_as_the_ring_does``, ``test_fanout3_period_between_fanouts_2_and_4``
   * - W2
     - A stack that falls from rest is slower than the ring by 5.64 % (hd nand3_1 C at ss), 5.00 % (hdll), 4.34 % (hd at tt) and 2.04 % (hd at ff). T0 + 3 * T1 is therefore 5.15 % fast for the first fall after idle.
     - high
     - The from-rest delay and its error against T0 + 3 * T1 are reported for every arc and edge, and each arc and corner past 5 % or 2 ps is listed in ``signoff/pending`` with its figure. ``doc/method.rst`` states which switching history each bench represents.
     - ``test_report_lists_falls_from_rest_past_the_bound_apart``, ``test_prove_passes``
   * - W3
     - The measured stage rests high, so its first rise is already its second transition and cannot be called from rest.
     - low
     - A second, short transient starts the chain high and takes the first rise from rest.
     - ``test_stack_falls_slower_from_rest``
   * - W4
     - With a guess of a quarter period and a first interval of 2.28 periods, the target "first edge plus 16 guesses" was reached already, and the same run repeated until the run limit.
     - medium
     - Every extension at least doubles the time simulated after the first edge.
     - ``test_short_guess_with_a_long_start_up_interval_runs_longer_each_time``
   * - W5
     - With ss and ff declared, ``signoff`` spends 6 min 39 s (hd) and 6 min 29 s (hdll) on its benches on 2 cores, against 120 s and 138 s at tt alone.
     - medium
     - ``make corners`` characterises inv_1 only at ss and ff, as the issue asks, and the CI time on 2 cores is recorded in ``doc/budgets.rst``.
     - ``doc/budgets.rst``
   * - W6
     - The ``signoff`` bench guessed the fanout-4 period as 4/3 of fanout 2's, against a measured 1.72.
     - low
     - The guess of fanout n is the period of fanout m times (n + 1) / (m + 1).
     - the ring costs in ``doc/budgets.rst``
   * - W7
     - A two-sided reading of "within 1 uV of the rails" would refuse hd nand3_1 at ff, whose V_L is 3.03 uV.
     - low
     - The check is one-sided at each rail (V_L at least -1 uV, V_H at most VDD + 1 uV).
     - ``test_logic_levels_outside_the_rails_fail``

The second review also found that the linear fit holds: on every arc and edge at every corner T0 + 3 * T1 agreed with the fanout-3 ring within 0.81 %, so the whole gap of V1 lay in the chain. The fault "T0 and T1 exchanged" is still caught on inv_1 at every corner (3.43 to 10.86 times the bound) and on the nand3_1 A and C arcs. The B arc alone would not catch it, because its T0 and T1 are close.
