Design review
=============

The project answers each finding of the design review of the architecture (R1 to R11) and each case of the second review of the plan (S1 to S4) in the table below, and the findings on the revised deck (D1 to D3) in the last table. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it. The changes that made the benches hold at the slow and fast corners went through two reviews, whose findings (V1 to V9, W1 to W7) follow in a second table.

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
     - One cell deck with resistor switches, rewired by ``alter`` only. It held 20 instances until the deck revision below and holds 10 since.
     - ``test_one_model_load_per_cell``, ``test_rewiring_alters_only_the_two_switches_that_change``, the bench's ``model_loads`` figure, and the cost table in ``doc/budgets.rst``
   * - R2
     - ``m = 3`` on a kit cell triples its current but not its gate charge, so fanout 4 acts as fanout 2.
     - high
     - Fanout loads carry the gate charge of separate cells. They were separate instances until the deck revision and are now one bank per stage whose innermost device multipliers are scaled (D-rows below).
     - ``test_fanout_two_is_slower_by_about_t1``, ``test_ceff_step_per_fanout_is_about_one_input_capacitance``, ``test_bank_of_three_loads_as_three_cells``
   * - R3
     - ``abc -liberty`` cannot map ``a & b`` with the seven cells alone.
     - high
     - nand2_1 and buf_1 are characterised in both libraries.
     - later issue, rows ``accord:cell:*/nand2_1`` and ``accord:cell:*/buf_1``
   * - R4
     - A release without Liberty stops ``signoff`` on a missing library.
     - high
     - ``models.no_liberty`` with ``[[bench]]`` and ``[[spec]]`` rows for the fanout-3 proof, until the writer came. The rows stayed, and every configuration now judges a written Liberty.
     - ``signoff run`` on every configuration in CI
   * - R5
     - One configuration per library judges the CI sample at corners it was never built for.
     - high
     - The CI sample and the committed library get separate configurations.
     - CI sample configurations exist; library configurations in row ``accord:release:library-configurations``
   * - R6
     - The budgets were estimates that the o21ai_4 rings alone exceed.
     - high
     - Budgets are measured and named by run; CI characterises a small sample only (inv_1 and nand3_1, with nand2_1 and buf_1 since the Liberty writer, whose sample Yosys must map).
     - ``doc/budgets.rst``
   * - R7
     - A refinement cap of 19 points per axis drops hd inv_1 for missing a table target.
     - high
     - 1 % or 0.5 ps is a table target only, with up to 25 points per axis.
     - ``accord check-models`` on the committed models at tt_025C_1v80, where hd inv_1 is refined to 19 x 23 points, no axis of any cell reaches 25, and every arc passes the unseen-point gate (``runs/grid-tt.md``)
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
     - later issue, row ``accord:release:findings``; the run of ``runs/first-cells.md`` shows hd inv_1 with an ELR ratio of 2.29 (50 to 100 %) and a T1 ratio of 1.48
   * - S1
     - The plan let a class of arcs take twice the unseen-point bound, so an arc 9 % off would ship.
     - high
     - No wider bound exists. An arc past 5 % or 2 ps is left out and listed with its error (``doc/method.rst``, Accuracy gates).
     - fixed in the rules; ``accord check-models`` applies 5 % or 2 ps to every committed arc (``tests/test_grid.py``)
   * - S2
     - CI has no stage or unseen-point data for committed cells, so a wrong T0 and T1 would ship under a green CI.
     - high
     - Stage delays and unseen-point results are committed beside each model file, and CI recomputes both gates for every committed arc.
     - the ring and stage delays of every characterised cell at tt_025C_1v80 are committed in ``runs/reference/``, and ``accord check-published`` in ``make test`` refits T0 and T1 and recomputes the fanout-3 gate for every committed arc (``tests/test_published.py``); ``accord check-models`` recomputes the unseen-point gate of every committed arc from ``libs/models/`` (every cell at tt_025C_1v80 and inv_1 at ss_n40C_1v44 and ff_100C_1v95, rows ``accord:corner:*`` for the other cells)
   * - S3
     - A cell that misses at one corner drops out of the library configuration but stays in the other corners' Liberty, unjudged.
     - high
     - Every written cell is listed in its configuration, and a cell that misses at any corner is left out at all corners.
     - ``signoff/hd-library.toml`` and ``signoff/hdll-library.toml``, ``test_the_library_configurations_list_every_written_cell``, ``test_an_unseen_miss_at_another_corner_leaves_the_cell_out``, ``test_a_fanout3_miss_at_another_corner_leaves_the_cell_out``
   * - S4
     - Dropping only the slow conditional arcs of a21oi_2 leaves OpenSTA timing B1 with the fast state.
     - high
     - Any arc that misses a gate leaves its whole cell out, and the arc is listed with its error.
     - ``test_a_cell_past_the_unseen_gate_is_left_out``, ``test_a_left_out_cell_must_be_listed_and_a_listed_cell_left_out``; ``accord elr a21oi_2`` shows the spread (below)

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

The ring counts in these rows (4 start-up periods, 16 cycles, a step of P/400 and the P/360 margin) were those of the 20-instance deck. The deck revision below changed them, and the ring rules of ``doc/method.rst`` give the counts in use.

The second review also found that the linear fit holds: on every arc and edge at every corner T0 + 3 * T1 agreed with the fanout-3 ring within 0.81 %, so the whole gap of V1 lay in the chain. The fault "T0 and T1 exchanged" is still caught on inv_1 at every corner (3.43 to 10.86 times the bound) and on the nand3_1 A and C arcs. The B arc alone would not catch it, because its T0 and T1 are close.

Review of the ten-instance deck
-------------------------------

The cell deck was revised from 20 instances to 10, with load banks and trapezoidal rings, after hd o21ai_4 cost 2025 s on one core. The shared review of that revision gave D1 to D3. Before the change was built here, one reviewer who had no part in it read the issue, the architecture and the proposed change (deck, ring counts, passes, the committed-data check) and tried to break it with short ngspice decks in hd and hdll at tt_025C_1v80 and ss_n40C_1v44. The ff corner, the stage chain and whole-cell timing were not run in that review. Its findings are X1 to X9. Parts of the first draft of the deck were written while the review ran, and every finding below was applied before the runs that produced the committed data.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With 7 simulated periods an hdll inv_1 ring at ss_n40C_1v44 sees no edge, because its first VDD/2 crossing comes 13.9 periods after the release, and a rerun rule that rescales then fails every ss arc.
     - high
     - Start-up is counted apart from the 7 cycles, and a run with no edge is run again twice as long at the same step.
     - ``test_slow_ring_is_accepted_from_a_guess_four_times_off`` and ``test_slow_ring_starts_late_and_is_counted_from_its_first_edge`` (hdll inv_1 at ss_n40C_1v44), ``test_no_edge_extends_the_run_at_the_same_period``; ``make corners`` runs inv_1 of both libraries at ss_n40C_1v44 and ff_100C_1v95 in CI
   * - D2
     - Grid points grouped by slew run 16 transients for 16 unseen points, each with 9 idle instances at full price.
     - medium
     - Any 10 points run in one transient, each with its own ramp.
     - ``test_points_run_ten_at_a_time_in_the_given_order``; the grid bench packs up to ten point-edges of a cell in each transient, sorted by run length
   * - D3
     - In a buf_1 ring the measured stage 4 drives inv_1, whose input is about 10 % larger than buf_1's, so T0 comes out 0.4 to 0.55 ps slow.
     - low
     - Where stage 5 differs from the arc, stages 2 and 3 alone are measured.
     - the positive-unate issue, row ``accord:bench:positive-unate-ring``
   * - X1
     - A bank set to m = n - 1 instead of n - 1 times the netlist's own m passes a bank test on cells with m = 1, the CI sample and the fanout-3 gate, because ring and chain use the same bank. On hdll a21oi_2 (m = 2) such a bank is 30 % fast, on hdll inv_8 (m = 8) 62 %.
     - high
     - The bank test runs on hd inv_1, hd o21ai_4, hdll a21oi_2 and hdll inv_8. The deck reads back the multiplier of every innermost device of a bank and refuses one that differs from the parsed netlist's ``m``, before it alters anything.
     - ``test_bank_of_three_loads_as_three_cells``, ``test_multiplier_other_than_the_netlist_fails``, ``test_bank_scales_the_netlist_multiplier``
   * - X2
     - The fanout-1 guess of 10 * 0.69 * R * 4 fF is 8 to 13 times short on inv_8 and o21ai_4. hd and hdll inv_8 then fail at ss_n40C_1v44 with no edge within 128 guessed periods, and hd o21ai_4 takes four runs per arc at tt_025C_1v80.
     - high
     - The 4 fF is scaled by the gate width that the arc's pin drives against hd inv_1's 1.65 um. With three edges, an estimate shorter than the second interval is replaced by it.
     - ``test_short_guess_is_replaced_by_the_second_interval``, ``test_start_up_interval_alone_does_not_replace_a_short_guess``; the guesses of the tt run at fdbc908 were 0.43 to 0.70 of the measured fanout-1 period (0.34 to 0.82 with the positive-unate cells), and hd and hdll inv_8 at ss_n40C_1v44 were accepted in three runs
   * - X3
     - A start-up allowance of one period costs the first ring of a cell three runs at ss, and start-up grows by up to 23 % a fanout step, more than the proposed factor 1.2. An alternating-rail start would put the first edge within 0.3 periods.
     - medium
     - The factor is 1.3, and the first ring of each later arc starts from the previous arc's fanout-1 start-up. The alternating-rail start is not adopted, because the architecture starts every ring at VDD/2 (as for V3).
     - the ring records in ``raw.json`` (runs and start-up per ring) of the ss runs named in ``doc/budgets.rst``
   * - X4
     - Trapezoidal integration at P/200 with linear crossings puts hd inv_1 at ss_n40C_1v44 and fanout 4 0.13 % (rise) and 0.14 % (fall) off a gear run at P/1600 with reltol 1e-5, past the 0.1 % of the issue. About half came from the linear crossings.
     - medium
     - Ring crossings are found on the cubic through four samples. The same ring then agrees within 0.04 %.
     - ``test_ring_settings_agree_with_a_tight_reference`` (hd inv_1 at ss fanout 4 among its cases), ``test_cubic_crossings_on_a_coarse_sine``
   * - X5
     - Applied at fanout 1, n - 1 times the netlist's m gives m = 0, which stops the next analysis.
     - medium
     - At fanout 1 a bank keeps its netlist value and only its inputs go to ground, and a bank of fewer than one whole cell is refused.
     - ``test_fanout_one_leaves_the_banks_alone``, ``test_bank_of_no_whole_cell_fails``
   * - X6
     - The committed-data check would pass a cell that failed and was never committed, could not recompute the error of a withheld cell, and would pass a table measured with older benches.
     - medium
     - The check requires every cell of the specification to be committed or listed in ``signoff/pending``. A withheld cell's rows are committed with the mark ``withheld`` and need their pending row. A table fails when a measurement file differs from its state at the commit of the runs named in its first lines.
     - ``test_specification_cells_must_be_committed_or_pending``, ``test_publish_marks_a_cell_with_any_miss_withheld``, ``test_stale_run_fails``, ``test_stale_names_changed_measurement_files``
   * - X7
     - A ring that raises after switching to trapezoidal integration leaves the worker's later analyses on it.
     - low
     - The ring restores gear in a ``finally`` clause, and every bench starts from ``idle``, which sets gear.
     - ``test_failed_ring_returns_the_deck_to_gear``
   * - X8
     - Read literally, "banks at 1" for ELR and step runs would set an hdll o21ai_4 bank to m = 1 and give four times its ELR.
     - low
     - A bank holds a whole number of cells, and ``idle`` returns it to one cell, the netlist's own ``m``.
     - ``test_bank_at_one_cell_sweeps_as_a_ring_instance``, ``test_fanout_four_puts_three_cells_in_every_bank_and_idle_returns_to_one``
   * - X9
     - Under trapezoidal integration the supply current zigzags from one time point to the next (50 % to 84 % of successive differences change sign, against 1 % under gear).
     - low
     - Only averages over whole periods are read from a ring.
     - ``doc/method.rst``, ring rules; ``test_ring_settings_agree_with_a_tight_reference`` compares Idda

The review confirmed that the innermost device names resolve in hd and in the converted hdll netlists, that a bank at 3 equals three separate instances to about 1e-7 on hdll a21oi_2, hdll inv_8 and hd o21ai_4, that ``option method=trap`` between analyses gives the same run as the deck option and ``option method=gear`` restores gear, and that every cell of the specification in both libraries uses only ``nfet_01v8`` and ``pfet_01v8_hvt`` with ``mult=1``, which the model subcircuits take as a mismatch factor and not as a multiplier.

Review of the positive-unate rings
----------------------------------

Before the rings of positive-unate arcs were built, one reviewer who had no part in the change read the issue, the architecture and the proposed change (stage 5 in an inverting state of the same pin or inv_1, stages 2 and 3 measured, the array levels and the from-rest edges by sense) and tried to break it with short ngspice decks of xor2_1, mux2i_1 and buf_1 in hd and hdll at the three corners. Its decks used separate fanout instances and direct wiring, not the project's deck, and it ran none of the project's benches. The code was drafted while the review ran, and the findings below were applied before the runs of the committed data.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - A buf_1 stage at fanout 1 has equal rise and fall delays (hd 53.84 ps both), so a ramp-driven comparison there cannot see a swapped edge: the swap is 3.9 % off, the correct pairing 5.6 %.
     - medium
     - The comparison runs at fanout 4, where the edges are 25 % apart, on both edges (rise within 5 %, fall within 10 %, each swapped edge more than 20 % off), with the ramp built by ``measure.ramp_duration``.
     - ``test_buffer_ring_rise_is_a_ramp_driven_stage``
   * - Y2
     - The 1 pF step of a two-stage positive arc includes its internal stage's delay. hd xor2_1 A with B low falls 3.35 % (tt), 6.44 % (ss) and 3.01 % (ff) past C times the ELR integral, against the 2 % tolerance.
     - medium
     - The step figure is reported for every arc. The 2 % rule holds where the arc's pin gates the output stage, and the arcs where it does not are listed in row ``accord:bench:step-load``.
     - ``test_buffer_elr_agrees_with_its_step_discharge`` (hd buf_1, both edges within 2 %); the step column of ``runs/tt-reference.md``
   * - Y3
     - An extra inverter instance behind output switches leaves their states open: an idle buf_1 left on y3 moves the fanout-1 period by 6.6 %, and both drivers closed on y4 stall the ring at 0.294 V.
     - medium
     - No switch is used. In the deck of a cell whose pins have no inverting state, the ring instance of stage 5 is the library's inv_1 itself, and the cell's ELR and step benches use the other nine instances. A cell with pins of both kinds is refused.
     - ``test_inverter_deck_puts_inv_1_at_stage_five``, ``test_passes_skip_the_inverter``, ``test_ring_of_the_wrong_deck_fails``, ``test_cell_with_and_without_inverting_states_is_refused``
   * - Y4
     - A two-stage arc splits its delay between two stages, so its k_AC and its ring-model prediction would skew a library's median.
     - low
     - Left to the issue that builds k_AC and the leak extension.
     - row ``accord:model:ac-dc-coefficient``
   * - Y5
     - hd xor2_1 at three corners in ``signoff`` adds CI time that was not measured.
     - low
     - Measured with the CI run of this change.
     - ``doc/budgets.rst``
   * - Y6
     - hd xor2_1 A with B low at ss_n40C_1v44 beats by 0.15 % over three periods at a step of P/172 and is never accepted. At P/180 to P/200 it settles within 0.015 %.
     - low
     - The rerun margin of 0.9 keeps every accepted step at P/180 or finer.
     - ``test_step_margin_edges``
   * - Y7
     - At ss_n40C_1v44 gmin and the open switches carry up to 6 fA and 1.44 fA each of a stage's 56 fA Iddq.
     - low
     - Stated in row ``accord:figure:iddq-resolution``.
     - none

The review confirmed that every positive ring oscillated from the half-VDD start and was accepted from its first periods, that stage 5's state does not move stages 2 and 3 (hd xor2_1 T0 and T1 within 0.05 ps with stage 5 in the other state or inv_1), that stages 1 and 4 are moved (stage 4 rise 106.0 against 136.1 ps with inv_1 behind it), that T0 + 3 * T1 of xor2_1, mux2i_1 and buf_1 agrees with the chain within 0.6 % at every corner it ran, that the first transition from rest of a positive chain started low is a rise, and that the held array follows the rail through positive stages within 5 nV.

Review of the array frequency bench
-----------------------------------

Before the array frequency bench, the ring model with its leak term, k_AC and CL0 and CL1 were built, one reviewer who had no part in the change read the issue, the architecture and the proposed change, and tried to break it with short ngspice runs of its own on a copy of the drafted code. It ran hd and hdll inv_1, hd nand3_1 A, hd xor2_1 (both states of A), hd buf_1, hd inv_8 and hd o21ai_4 A1 at tt_025C_1v80, six of these combinations at ss_n40C_1v44 and hdll inv_1 at ff_100C_1v95. It did not run hdll nand3_1, xor2_1, inv_8 or o21ai_4 at tt, ff for any other cell, the case in ``tests/cases/leak-share/``, the fault patch or ``signoff``. The code was drafted while the review ran, and the findings below were applied before the runs of the committed data.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - The ring current was taken as 5 times Idda of the measured stages. In a positive-unate ring stage 5 is another state or inv_1: on hd buf_1 at fanout 1 the five stages draw 18.04, 17.97, 17.97, 19.63 and 9.47 uA, so 5 * Idda overstates the ring's 83.08 uA by 8.1 % (5.5 % on hd xor2_1 A with B low) and hides a third of the model's error.
     - high
     - The ring records the supply current of all five stages, and the model's current is compared with their sum. Positive-unate arcs are summarised apart.
     - ``ring_current`` in the raw rings; the ring-current columns of ``runs/reference/``; ``test_hand_cell_values``, whose ring currents differ from 5 * Idda
   * - Z2
     - With a capacitor added, the frequencies of the unloaded ring leave the windows not quiet: 10 fF on hd inv_1 at fanout 1 misses the line by 7.98 %, and 5 fF passes only because two errors cancel (warm-up and measured periods 1.5 % apart).
     - high
     - The second simulation runs the loaded array at the frequencies and ramps of the ring slowed by (C_L + C) / C_L, at fanouts 1 and 4, both against the 2 % bound.
     - ``test_array_capacitor_raises_c_l_by_itself`` (5 fF: +1.5 % at fanout 1, +0.8 % at fanout 4 in the run of this change)
   * - Z3
     - CL0 + n CL1 was expected 50 % above Ceff (ring). At tt it is 3.8 % (hd) and 1.5 % (hdll) above it at fanout 1, but CL1 lies 70 % (hd) and 39 % (hdll) above the per-fanout slope of Ceff at ss_n40C_1v44. For a stack, Idsn is the current of the whole series path (hd nand3_1 A 123 uA against 296 uA on inv_1), not one device's.
     - medium
     - The spread of the three capacitances is reported per library at every corner, the report names the physical effect wherever it passes 10 %, and doc/method.rst states the stack definition of Idsn and Idsp.
     - ``test_reference_capacitances_hand_values``, ``test_report_names_the_effect_past_ten_percent``; ``runs/first-cells.md``
   * - Z4
     - On inv_1 the intercept scatters from -126 to +38 pA against an Iddq of 0.23 to 0.86 pA, and its standard error understates that scatter. On stacked and two-stage arcs the intercept is a real frequency-independent current of 9.7 nA (hd xor2_1 A with B low, the same at P/1000) to 126 nA (hd o21ai_4 A1), where the DC leakage is about a picoampere.
     - medium
     - I_L is reported as the intercept with its standard error, and its share of the ring current is reported beside the share of Iddq. The scatter at tt and the difference from Iddq are stated in doc/method.rst and in row ``accord:figure:iddq-resolution``.
     - the I_L, leak-share and Iddq-share columns of ``runs/reference/``
   * - Z5
     - For a ring of identical stages the current error follows from the delay error and C_L / Ceff (ring): with t_pd 23.18 % short on hd inv_1, (C_L / Ceff) / (1 - 0.2318) - 1 predicts +30.87 %, and +30.865 % was measured.
     - low
     - Both errors are reported, as the thesis compares both with the ring, and doc/method.rst says that they are one check for identical stages.
     - doc/method.rst
   * - Z6
     - Per-edge k_AC is set by the input edge (hd inv_1 10 to 90 %: rise 0.668, fall 1.184), and positive-unate arcs reach 8.04 (hd xor2_1 A with B low, fall, 50 to 100 %, ss).
     - low
     - The edge mean, which is the form of the thesis, heads the summary, with per-edge values below it and the two-stage arcs apart.
     - ``test_edge_mean_coefficient_hand_value``, ``test_ac_coefficients_keep_two_stage_arcs_apart``
   * - Z7
     - The array's stop time was written to four digits with a margin of two steps, which rounding can take away. Two of the reviewer's runs with longer sweeps stopped before their last window.
     - low
     - The stop time is written to nine digits with a margin of ten steps.
     - the array frequency bench

The review confirmed that C_L (array) lies within 0.72 % of Ceff (ring) on every arc it ran (-0.02 % on hdll buf_1 at ss_n40C_1v44 to +0.72 % on hd nand3_1 A at tt, falling with fanout), that every line fits within 0.24 % without an added capacitor (hd o21ai_4 A1), that one warm-up period is needed (the first period after rest differs by up to 1.3 %) and enough (hd nand3_1 A at ss gives C_L 3.3795 fF with 0, 1 and 3 warm-ups), that CL0 and CL1 of hd inv_1 (0.891 and 2.252 fF) follow from Idsn 296 uA and Idsp 134 uA in a calculation of the review's own, and that the sweeps' end points at 1.44 V and 1.95 V are found.

Review of the step-load check
-----------------------------

Before the step bench was changed, one reviewer who had no part in the change read the issue, the architecture and the proposed change (the step load raised from 1 pF to 50 pF, everything else of the bench kept, the 2 % bound kept) and tried to break it. It ran the project's own ``step_discharge`` on the nine cells of both libraries at the three corners at 1, 10, 20, 50 and 200 pF (336 arcs and edges), reran 50 pF with a step limit a tenth of the bench's and reltol 1e-6, compared cubic with linear crossings, swapped the two edges' integrals and moved the window's end, and ran an hd inv_1 ring after the 50 pF loads had been switched off. The change was drafted while the review ran, and every finding below was applied before the runs of the committed data.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - The committed-data check recomputes the expected step from the bench's load, while the committed tables held steps measured at 1 pF, so every step row of the old tables fails at 50 pF (hd a21oi_2 A1 rise: 7561.19 ps recomputed as 378059.6 ps).
     - medium
     - The load is carried in ``raw.json`` and in the new column ``step_load_pf``, and the expected step is recomputed from the row's own load. Both tables were measured again at 50 pF.
     - ``test_reference_rows_step``, the committed-data check on ``runs/reference/``
   * - Q2
     - The 2 % bound was asserted only in two spice tests (hd inv_1 and hd buf_1 at tt). Nothing applied it to every arc or listed a miss.
     - medium
     - ``accord prove`` applies the ELR tolerance to the step of every arc and edge, lists each miss and exits 1, and ``accord check-published`` fails a committed row whose recomputed step error passes 2 %.
     - ``test_step_misses_around_the_tolerance``, ``test_prove_step_bound_from_raw_data``, ``test_two_stage_step_at_the_slow_corner_is_one_discharge``
   * - Q3
     - A swapped pull-up and pull-down is caught on every arc, but only just on nand3_1, whose two integrals differ by 2.49 % (ff) and 2.9 % (tt). A wrong window coefficient cannot be seen at any load, because the bench compares the raw integral.
     - low
     - The swap is tested on inv_1, where it reads -56 % and +129 %, and doc/method.rst states the nand3_1 margin and that the coefficient lies outside this check.
     - ``test_step_misses_a_swapped_pull_up_and_pull_down``; the window coefficients by ``tests/test_measure.py``
   * - Q4
     - "1 pF" was written into the bench's docstring and error message, the report text and the bench table of doc/method.rst.
     - low
     - The report and the error message are formatted from the bench's load.
     - ``runs/tt-reference.md``, ``runs/first-cells.md``
   * - Q5
     - "From a gate that is already fully on" needed a figure.
     - low
     - doc/method.rst gives it: at 50 pF the output moves at most 1.21 mV (0.17 % of the window) before the cell's current comes within 1 % of its DC current (hd xor2_1 B with A low, fall, at ss_n40C_1v44, 676 ps after the step). It also says that the check proves the integral and the bench's wiring, and not the inner stage's delay or the cell's own output capacitance, which are real at ring loads.
     - doc/method.rst

The review confirmed the figures of the proposal on all 54 cell and corner runs. At 50 pF the worst step error is 0.132 % at ss_n40C_1v44 (hd xor2_1 A with B low, fall), 0.069 % at tt_025C_1v80 and 0.062 % at ff_100C_1v95. The fixed part of the time (inner transition, own output capacitance and half the input step) is at most 317.8 ps, 0.129 % of the time at 50 pF and 0.324 % at 20 pF, so 20 pF would leave only 0.08 points of margin to a fifth of the bound. The measured time still falls as 1/C at 200 pF, the slope against C matches the integral within 0.0025 %, the tighter run agrees within 0.0031 % and the linear crossings within 0.0012 %. Moving the window's end by 5 % of the swing changes the result by at least 9.5 %. The load does not change the cost (107.7 s at 50 pF against 110.3 s at 1 pF over the 54 runs), at ff_100C_1v95 Iddq is at most 0.079 % of the weakest current in the window and enters the sweep and the transient alike, and an hd inv_1 ring after the 50 pF loads were switched off gave 264.331086 ps, as it did after 1 pF.

Review of the release 2 plan
----------------------------

The shared review of the release 2 plan gave L1 to L5. The rows below answer the four that the effort work and the grid bench cover. L3 is answered with the Liberty writer, by ``signoff/hd-sense.toml``, whose ``[[fault]]`` writes hd a21oi_2 ``positive_unate`` from its committed model whatever the whole-cell rule says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - A grid point whose second input edge follows the first does not start from DC, while ``signoff`` starts each edge from its own operating point. With 0.53 ns between edges, hd nand3_1 C fall at 282 ps and 0.5 fF is 8.5 % fast at tt and a21oi_2 A1 rise 9.5 % fast at ss.
     - high
     - The grid bench gives every point-edge its own instance, ramped once from its DC state.
     - ``test_a_stack_edge_in_the_bench_matches_its_own_deck_from_dc``: hd nand3_1 C fall at 282.311 ps and 0.5 fF reads 66.3262 ps in the bench beside nine other point-edges and in a deck of its own, apart by less than 1e-6 ps against the 0.1 ps allowed
   * - L2
     - The whole-cell rule can leave out nand2_1 or buf_1, and ABC then fails (status 6 without nand2_1, status B without buf_1).
     - medium
     - nor2_1 and buf_2 of both libraries are characterised with every release-1 bench and the pin-capacitance bench and committed.
     - the rows of nor2_1 and buf_2 in ``runs/reference/`` (run of ``runs/tt-reference.md``, commit 3535955), which ``accord check-published`` requires for every characterised cell; ``make synth`` maps each committed library without nand2_1 through nor2_1
   * - L4
     - The grid budget counted 16 unseen points per arc, but a gate per arc and edge with bends chosen per edge needs 73 to 81 points an arc, and L1 doubles the instances used.
     - medium
     - One set of 16 unseen points per arc serves both output edges, its bends taken over the four surfaces of the arc, and the grid cost is measured.
     - ``test_unseen_points`` and the bend tests of ``tests/test_nldm.py``, ``accord check-models``, which requires every committed arc to hold 16 points with both edges; the grid cost in the project's budgets (Grid bench), 18 min 17 s for the 22 cells at tt_025C_1v80 on two cores against 25 min (commit 22be15e), while ss_n40C_1v44 is expected to miss it (row ``accord:figure:grid-cost-ss``)
   * - L5
     - g and p come from rings switching at ring rate, while a chain from DC carries the from-rest difference of stack edges (5.15 % on hd nand3_1 C fall at ss).
     - medium
     - The playback gates each chain's second switching at the longest fanout-4 ring period of its arcs and reports the first switching from DC beside it.
     - ``accord playback`` in ``make test`` on the eight committed chains (doc/method.rst, Effort playback), where the first switching from DC is 0.27 % to 2.14 % slower than the gated one; ``test_rest_delay_is_reported_and_never_gated``

Review of the pin-capacitance bench and the effort playback
-----------------------------------------------------------

Before the pin-capacitance bench, g and p, the spare cells and the chains were built, one reviewer who had no part in the change read the issue, the architecture and the proposed change (pin capacitance over the input ramp at 100 ps and 10 fF, g and p against inv_1, chains driven by a bare inv_1 at the longest fanout-4 ring period, h from the pin capacitances) and tried to break it. It ran the pincap bench through the project's cell deck on hd inv_1, inv_8 and nand3_1 at tt_025C_1v80 and ss_n40C_1v44 and on hdll nand3_1 and xor2_1 at tt, at three slews and loads each, and three chains of its own in both libraries with five variants on decks of its own. It did not run pytest, o21ai_4, a21oi_2, mux2i_1, nor2_1 or buf_2 in the pincap bench, hdll at ss, or CI. The code was drafted while the review ran. M1, M5 and M6 were applied before the run of the committed reference data. The chains were first simulated at commit a7bf920 with M4 and M7 in place and without M3, and M2 and M3 were applied before their committed delays were written again at commit ad29fd3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The charge within the input ramp reads 15 % to 20 % below the ring's Ceff increment per load copy (hd inv_1 A fall 1.749 against 2.061 fF, hd nand3_1 A rise 1.669 against 2.063 fF, 20 % low at ss), and 14 % above it on hdll xor2_1 B, while the charge until the output settles lies within 0.3 %. Used for h, the ramp window puts hd nand3_1 A driving inv_1 13 % high.
     - high
     - The capacitance takes the charge from the ramp's start until the output has settled, and the charge within the ramp is reported beside it as ``pin_swing_rise_ff`` and ``pin_swing_fall_ff``.
     - ``test_inverter_settled_pin_charge_is_the_ring_load_per_fanout`` (hd inv_1 within 1 % of the Ceff increment), doc/method.rst (Pin capacitance)
   * - M2
     - With the proposed driver, a chain that keeps every rule of the proposal misses the 10 % gate (inv_1, nand2_1 A, nand3_1 C, a21oi_2 B1, o21ai_4 B1, inv_8: +13.5 % in hd and +15.0 % in hdll on the falling path), because a ring's T0 and T1 carry each cell's own input slew. The proposal had no rule for which cell to leave out, and single stages are off by up to +63 % even in chains that pass.
     - high
     - Every cell of a chain that misses is left out of the effort model and listed as ``accord:effort:LIBRARY/CELL`` in ``signoff/pending``, and the chain stays committed as a listed miss. A miss with a cell not listed fails, and so does a listed cell that no chain past the bound uses. The eight committed chains all pass, so no cell is listed.
     - ``test_miss_whose_cells_are_listed_is_a_listed_miss``, ``test_miss_with_a_cell_not_listed_fails``, ``test_listed_cell_that_no_chain_misses_fails``
   * - M3
     - An inv_1 driver loaded by stage 1 alone hands stage 1 a sharp edge. With inv_8 first the driver runs at h = 8 and the chain misses by -12.7 % (hd) and -13.8 % (hdll), and stage 1 at fanout 1 is off by +33 % (inv_1) and +63 % (mux2i_1 A0).
     - high
     - The driver carries ``driver_copies`` copies of stage 1, the least that put its own g * h between 2 and 6 on both edges, as every stage's copies do. The committed chains were first simulated without them (commit a7bf920), when hd-4 and hdll-4 missed by +10.65 % and +11.84 % and stage 1 was modelled slow in 14 of 16 chains and edges; with them (commit ad29fd3) every chain passes.
     - ``test_driver_effort_just_outside_the_range_is_refused``, ``test_chain_deck_hangs_the_driver_copies_on_stage_one_input``, ``test_fresh_chain_switches_as_a_fanout4_ring``, the committed delays
   * - M4
     - Some stage orders reach no g * h of 2 to 6 at any count: nand2_1 or a21oi_2 into inv_8 (9.3 and 10.1, 7.1), xor2_1 or mux2i_1 into o21ai_4 (7.1 to 7.3), and inv_8 into a small gate needs 15 or 16 copies.
     - medium
     - ``accord design-chain`` names each stage for which no count fits, with its g and capacitance ratio, and writes no case. inv_8 ends hd-2 and hdll-2, behind o21ai_4.
     - ``test_design_names_a_stage_that_no_count_fits``, ``test_least_copies_says_when_none_fits``
   * - M5
     - An ideal capacitor reads back in either window, so the second simulation could not tell them apart. 2 fF behind 10 kOhm reads 12 % low within the ramp.
     - low
     - The second simulation adds 2 fF behind 10 kOhm, which must read back within 1 % and more than 5 % low within the ramp.
     - ``test_capacitor_behind_a_resistor_reads_back_until_settled``
   * - M6
     - A pin rising from DC reads a little high on a stack, because the inner node starts at its DC charge (hd nand3_1 C rise 2.027 against 1.997 fF from the ring, +1.5 %; hdll +1.4 %).
     - low
     - Kept. Liberty takes the greatest over the states, where a high reading is on the safe side, and the bias of h stays well inside the 10 % gate.
     - doc/method.rst (Pin capacitance)
   * - M7
     - A path can outlast half a period (8 stages of a21oi_2 A2 at effort 6 come to about 1.2 ns against 824 ps), and the driver inverts, so stage 1's input starts high in the run from a low start.
     - low
     - Each run goes on after the last source edge for twice the modelled path delay, at least half a period, and the first direction of every net follows from the driver's inversion. Every net must cross its threshold once per source edge.
     - ``test_a_net_that_does_not_switch_once_per_wave_fails``, ``test_source_points_alternate_from_the_start_level``

The review confirmed that the settled charge lies within 0.3 % of the ring's Ceff increment on hd inv_1 (-0.2 %), hd inv_8 (16.45 against 16.49 fF) and hd and hdll nand3_1 A (-0.3 %), that g of inv_8 is 1 because its T0 and T1 equal inv_1's within 1e-5, that a chain of mux2i_1 A0 and S, xor2_1 A, nand3_1 A, nand2_1 B and inv_1 passes in both libraries (-2.7 % and +6.1 % in hd), that the first switching from DC differs from the second by 0.9 % to 1.4 % on the rising path and 0.8 % at ss_n40C_1v44, that a period from 1.36 to 6 ns moves a path delay by 0.2 %, and that a chain costs about 9 s of deck load and 2 to 13 s per transient.

Review of the grid bench and the fitted model
---------------------------------------------

Before the grid bench was built, one reviewer who had no part in the change read the issue, the architecture and the proposed change and tried to break it. The change ran each point-edge on its own instance from DC with gear at a fixed largest step of 2 ps, ended each run three times the longer of the ramp and the expected edge after the ramp, fitted each spline around the effort line of the committed reference data, refined the table by splitting its worst cell, and let CI's fresh run choose its own unseen points. The reviewer ran step convergence on hd inv_1 at the three corners and on hd o21ai_4 A1 at ss_n40C_1v44, a 13 x 13 grid of hd inv_1 and a 7 x 7 grid of hd o21ai_4 A1 at tt_025C_1v80, the nand3_1 case of L1 and grouping trials, and the refinement, gate and perturbations in Python. It ran no hdll simulation, no o21ai_4 at ff_100C_1v95, no cost of point decks and no CI. The bench was drafted while the review ran, and every fix below was in place before the run of the committed models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The proposed step fails the proposal's own convergence test. On hd inv_1 A at 10 ps and 0.5 fF, 2 ps to 1 ps moves the rise delay by 0.094 ps at tt, and 1 ps to 0.5 ps by 0.062 ps at ss, against 0.05 ps. At 2 ps the fall slew of 4.49 ps is 2.7 % high.
     - high
     - The grid runs trapezoidal integration, as the rings do, at a largest step of 1 ps. The step stays one value for every cell and corner, as the specification asks, and not one per group, as the reviewer proposed.
     - ``runs/grid_step.py`` and its table in the method (NLDM grid and model): hd inv_1 and o21ai_4 at the three corners within the bounds
   * - G2
     - Runs of three times the longer of the ramp and the expected edge last 2.6 to 8.1 times what the output needs (median 4.8 on hd inv_1), and the lines that set them exist only at tt.
     - high
     - A run lasts the ramp and twice the expected delay and slew, unseen points take their expectation from the fitted surfaces, and a point short of its far slew threshold runs again at twice the length, at most three times. The runs at ss_n40C_1v44 and ff_100C_1v95 used reference data measured for them and not committed.
     - ``test_run_length_is_the_ramp_and_twice_the_expected_edge``, ``test_a_point_short_of_its_threshold_runs_again_twice_as_long``, ``test_a_point_that_never_settles_fails_after_its_reruns``
   * - G3
     - With G1 and G2 unfixed, hd o21ai_4 alone would take about 2800 s at 0.5 ps, against 3000 core-seconds for all 22 cells.
     - high
     - Measured after the fixes.
     - the project's budgets (Grid bench)
   * - G4
     - The effort line fits the load axis poorly (hd inv_1 at 10 ps and 181 fF, 48 % above the rise delay and 127 % above the fall) and gains nothing. Over 120 off-grid points per surface the worst errors are 0.27, 0.39, 0.49 and 0.34 of the bound with it and 0.34, 0.39, 0.43 and 0.51 without.
     - medium
     - Kept, because the specification makes the line the surface's base. The figures are recorded, and the lines are checked against the committed reference data, so that a rerun of the rings calls for the models to be made again.
     - ``test_a_garbled_model_fails`` (a line moved by 0.1 %)
   * - G5
     - A fresh run can choose other unseen points. Values moved by half the repeat tolerance changed 2 of the 8 bend centres in 2 of 3 trials, because the 8th and 9th bend scores lie 1.5 % apart.
     - medium
     - CI's fresh run (``accord grid --repeat``) simulates the committed unseen points and compares values only, and choosing them again from the committed values stays a check of the committed files.
     - ``test_fresh_run_with_other_unseen_points_fails``, ``make grid``
   * - G6
     - The seed key was not defined, and Python's ``hash`` of a string changes from one process to the next.
     - medium
     - ``SeedSequence(20261219)`` keyed by the CRC-32 of the library, cell and arc name.
     - ``test_the_seeded_draw_is_the_same_in_every_process``
   * - G7
     - The bend centres cluster, four of hd inv_1's eight in one slew column.
     - low
     - Kept, because the specification takes the 8 cells where the model bends most, and the 8 random points cover the rest.
     - none
   * - G8
     - The largest loads run from 45 fF (hdll mux2i_1) to 1035 fF (hd inv_8), not 85 to 150 fF, and hd xor2_1 and mux2i_1 ship a positive and a negative unconditional group on each pin.
     - low
     - The facts are corrected, and an arc's group is matched on its timing sense too.
     - ``test_hd_xor_picks_the_group_of_its_sense``, ``test_every_characterised_arc_has_its_shipped_group``

The review confirmed that a point's delay does not depend on its neighbours in the transient (hd inv_1 at 10 ps alone, beside nine fast and beside nine slow points, within 0.001 ps), that the refinement of hd inv_1 ends at 19 x 22 points with no axis at the cap, that the shipped 7 x 7 grid alone puts unseen points of hd inv_1 at 3.12 times the bound (48 % off), that the 2 ps floor carries the gate through negative delays (hd inv_1 at 988 ps and 0.82 fF, -9.13 ps direct against -10.11 ps in the table), and that every table of the 22 cells shares one pair of indices.

Review of the Liberty writer and the cube-root load axis
--------------------------------------------------------

Before the writer was built, one reviewer who had no part in the plan read the issue, the architecture and the planned change and tried to break it. The plan wrote every arc as a conditional timing group from the model files and the shipped cell structure, took pin capacitance from the effort lines, applied the whole-cell rule over every committed corner, committed inv_1 at ss_n40C_1v44 and ff_100C_1v95, and judged the sample at tt with ``lib`` only there. The reviewer wrote a Liberty by the plan and ran it through ``signoff`` (liberty, logic, arcs and reference checks), OpenSTA and Yosys, built hd inv_1 at ss_n40C_1v44 and ff_100C_1v95 from a clean clone, and refitted models with noise on their training values. It ran no whole ``signoff`` run, no fault rebuild and no nand3_1 at ss_n40C_1v44. Its first finding (K1) changed the fitted model, and a second reviewer then tried to break the new load axis. That reviewer simulated fresh points with the grid bench on every committed arc and on inv_1 at ss_n40C_1v44 and ff_100C_1v95 (random points with the seeds 7, 11 and 13, which are scores and not gates, and the points where two surface forms disagree most), and computed refinements and the effort-line identity. Every fix below was in place before the committed models and libraries were made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - hd inv_1 at ss_n40C_1v44 misses the unseen-point gate with the spline in ln load: fall delay at 327 ps and 129 fF, table 766.6 ps against 809.3 ps direct (-5.2 %, 1.042 of the bound), inside the surface between loads 77 and 212 fF. By the whole-cell rule hd inv_1 would leave every hd Liberty.
     - high
     - The spline's load axis is the cube root of the load (J1 to J3). The same point reads 803.6 ps in a square-root surface, and the committed ss model of hd inv_1 passes at 0.345 of the bound. ``make corners`` runs ``check-models`` at ss_n40C_1v44 and ff_100C_1v95 too.
     - the committed models of inv_1 at ss_n40C_1v44 and ff_100C_1v95, ``make corners``
   * - K2
     - A ``[[corner]]`` without ``lib`` fails ``CORNER/present`` in ``signoff``'s liberty check, so a configuration at tt, ss and ff with ``lib`` only at tt never passes.
     - high
     - ``signoff/hd.toml`` and ``signoff/hdll.toml`` judge the sample at tt_025C_1v80 alone. ``signoff/hd-corners.toml`` and ``signoff/hdll-corners.toml`` judge inv_1 at ss_n40C_1v44 and ff_100C_1v95 and carry the fanout-3 benches of the sample there, because a bench may name a cell outside ``[library]``. A corner whose kit median misses leaves its configuration whole and is listed under an ``accord:`` row with its median.
     - ``test_every_committed_lib_of_a_configuration_holds_exactly_its_cells``, ``make signoff``
   * - K3
     - ``when : ""`` on an arc without side pins makes ``signoff`` fail with "cannot read the expression ''".
     - medium
     - ``when`` and ``sdf_cond`` are written only for arcs with side pins.
     - ``test_an_arc_without_side_pins_has_no_condition``
   * - K4
     - ``make test`` ran ``run`` before ``grid``, and ``make corners`` ran no grid, so every sample Liberty would have come from the committed models and ``[[rebuilt]]`` would have compared them with themselves.
     - medium
     - ``make corners`` runs the grid of inv_1 at the slow and fast corners, and ``make liberty`` writes the sample after every grid with ``--fresh``, which fails where the build lacks a model.
     - the order of ``make test``, ``test_a_build_model_is_taken_before_the_committed_one``
   * - K5
     - ``[[rebuilt]]`` fails on any change of a table's shape. Noise of 1e-4 on the training values changed the refined grid of hd nand3_1 B in 6 of 10 refits, and 1e-5 in none. A fresh ``--repeat`` run on this machine was identical to the bit.
     - medium
     - Kept. A fresh value that moves a refined grid fails CI loudly, and a fresh model is never written on another model's grid.
     - ``[[rebuilt]]`` of every sample file
   * - K6
     - ``[[rebuilt]]`` needs the same file set on both sides, and a glob over ``build/*/*.lib`` picks up the other library.
     - medium
     - Every ``[[rebuilt]]`` names one file of one library and corner.
     - ``test_every_rebuilt_view_is_committed``
   * - K7
     - An exact comparison of a committed library with its rewrite fails on the commit in its first line.
     - low
     - The rewrite takes the command and commit of the committed file's first line, and numbers agree to 1e-6.
     - ``test_a_committed_library_agrees_with_its_rewrite``, ``test_an_edited_committed_value_fails``
   * - K8
     - A cell listed in ``[library]`` but left out of the file fails ``CELL/CORNER/present``.
     - low
     - A test ties every configuration to the cells of its committed file.
     - ``test_the_library_configurations_list_every_written_cell``, ``test_the_sample_configurations_hold_the_make_sample``
   * - K9
     - The ``-cells`` configurations still said that the writer was not built, and the cost of the split rested on hd o21ai_4's 3.7 times at ss, where inv_1 measured 1.8 times.
     - low
     - Their ``no_liberty`` reason names the library configuration. The sample's other cells were measured at ss_n40C_1v44: reference runs of 80.7 s (hd nand3_1), 84.7 s (hdll nand3_1) and 144.4 s (hd xor2_1), and grids of 105.6 s, 79.5 s and 195.4 s, 1.1 to 1.4 times their tt grids (Budgets, CI).
     - ``accord signoff-config``
   * - J1
     - The effort line does nothing in a cube-root or square-root surface, because a cubic in either root holds a term linear in the load exactly. Line plus spline of the rest equals the spline of the values to 1.3e-15.
     - medium
     - The method describes the surface as the interpolating spline of the direct values, with the line kept in the file for the run lengths and the tie to the reference data.
     - the method (NLDM grid and model)
   * - J2
     - A square-root axis is worse than ln load on large-load slews of inv_8 (hdll inv_8 rise slew at 651 ps and 438 fF, 0.63 to 0.82 of the bound).
     - low
     - The cube root is taken instead (J3).
     - the committed models
   * - J3
     - The cube root fits better than the square root: at the 40 points where the two disagree most, 0.458 against 0.793 of the bound at worst, hd inv_8 0.56 against 0.73, and hd inv_1 at ss_n40C_1v44 0.29 against 0.49.
     - low
     - Adopted.
     - the committed models
   * - J4
     - The grid bench stops with "Timestep too small" at the end of the run for hd inv_1 at ss_n40C_1v44 and 3762.301 ps, at every load and stop time tried, while 3762.677 ps passes.
     - medium
     - Each ramp starts up to one step late, so that it ends on a whole step. The case then runs, and its fall delay (682.636 ps) lies 0.041 ps from that at 3762.677 ps. The move of the start changed the neighbour's delays by at most 0.0005 ps.
     - ``test_a_slow_ramp_that_once_stopped_ngspice_runs_to_its_end``, ``test_the_ramp_ends_on_a_whole_step_within_a_step_of_its_start``
   * - J5
     - Nothing in a model file said which axes its knots belong to.
     - low
     - Every surface record names its axes, and a record in other axes fails by name. Every model was made again in one run.
     - ``test_garbled_record`` (other axes, no axes)
   * - J6
     - The line is 48 % to 127 % high at 181 fF only at fast input slews (-3 % at a 1.5 ns rise).
     - low
     - Worded so in the method.
     - none

The reviewers confirmed that the effort lines carry the committed pin capacitance of every pin (all 248 lines within 1e-9, and the greatest over states equal to the committed ``rise_capacitance_ff`` and ``fall_capacitance_ff`` on all 44 pins), that a Liberty written by the plan passed ``signoff``'s liberty, logic, arcs and reference checks for all 11 cells of each library at tt (kit median 9.59 % on hd and 12.07 % on hdll), that OpenSTA takes the slowest conditional state when no case is set (hd a21oi_2 C to Y 96.2 ps, against 77.3 ps with A1 = 0 and A2 = 1), that a21oi_2 written ``positive_unate`` fails ``signoff``'s sense item, and that ``[[rebuilt]]`` pairs files by their path under the glob and ignores a comment. With the square-root axis no fresh point of the seeds 7, 11 and 13 missed the bound (1056 random points, worst 0.816), where ln load missed at one (1.080), and no refined axis reached 25 points under either form.

While the mapping test was built, ABC failed with status 6 on the CI sample of inv_1, nand3_1 and hd xor2_1, as L2 foresaw for a library without nand2_1 or nor2_1. The sample now holds nand2_1 and buf_1 of both libraries, so that its own Liberty maps.

Review of the timed paths
-------------------------

Before the timed paths were built, one reviewer who had no part in the plan read the issue, the architecture and the planned change and tried to break it. The plan held chains of 5 to 8 cells in ``sta/``, a Verilog netlist and an OpenSTA script generated from each, an ngspice expansion from the DC state with an ideal input ramp, committed ngspice delays, a strict reader of OpenSTA's full path report, the 10 % gate per chain and edge, and ``accord:timed:`` rows that leave the cells of a missed chain out of the written library. The reviewer ran OpenSTA 3.1.0 on the committed libraries with netlists of its own, looked the tables up with a bilinear lookup of its own, and simulated chains in batch ngspice as the plan described them (trap at 1 ps against 0.25 ps, gear, tt and ss). It ran no CI and no whole ``accord timed``, because neither existed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A row could list a missed chain's cells with no evidence. The writer would then leave them out, the chain could no longer be timed, and nothing would recompute the miss, so a stale or made-up row would switch the gate off.
     - high
     - A chain whose cell is absent from a committed library is timed on a library written with every committed model (``--every-cell``), so every chain is judged whatever the rows say. Each row of a missed chain's cells must give the measured miss (``hd-1 rise +12.00 %``), and a row whose cell is in no missed chain fails.
     - ``test_a_listed_miss_with_its_error_passes_and_a_wrong_one_fails``, ``test_a_listed_cell_without_a_miss_must_go``, ``test_a_committed_library_without_a_chain_cell_times_it_on_every_committed_model``
   * - T2
     - Leaving out every cell of a missed chain cascades. A miss of the hd sample chain takes inv_1 out at every corner, which empties the ss_n40C_1v44 and ff_100C_1v95 libraries and the tau of the effort model, and without nand2_1 and buf_1 ABC cannot map.
     - medium
     - Kept as the architecture gives it, one chain's cells together. A written library without any cell fails its write, so such a miss fails CI outright. A stage-by-stage attribution was not taken, because stages of passing paths lie 17 % from ngspice (hd-3, stage 7 rise) while the path is within 3.6 %.
     - none
   * - T3
     - The plan took a slew derate of 1.0 for both kits, but hdll declares ``slew_derate_from_library : 0.75``. At 800 ps and 60 fF an hdll chain's rise came out -4.3 % against -0.4 % with the derate.
     - high
     - The ramp is taken from the header's slew thresholds and derate, as the grid bench does (``measure.ramp_duration``). The deck line of each delays file says so.
     - the committed hdll chains, ``test_the_ngspice_path_delays_repeat_in_a_batch_deck_written_here`` (hd)
   * - T4
     - OpenSTA merges the output slew over every arc from the same input pin, whatever the ``when`` state and the case constants. hd a21oi_2 B1 with A1 = A2 = 0 at 200 ps and 20 fF takes the delay of its own state (216.665 ps) but the slew of the slowest B1 state (0.244 ns against 0.173 ns), so a path through a multi-state cell comes out slower than its states' own tables give (835.98 ps against 814.76 ps from the states' own tables, +2.6 %, for the stages of hd-1 at 200 ps and 20 fF).
     - medium
     - Kept. The gate compares what OpenSTA reports, as a user runs it with ``set_case_analysis``. The bias is stated in the method, and ``runs/timed.md`` gives the output slews of both tools.
     - ``runs/timed.md``
   * - T5
     - A load or slew past the table is extrapolated in the path report without a word (hdll xor2_1 B at 800 ps into 60 fF, past its 49 fF).
     - medium
     - Each script runs ``report_check_types -max_slew -max_capacitance -violators``, whose output fails the reader, and the chain loads lie within every cell's ``max_capacitance``.
     - ``test_a_violation_of_the_tables_fails``
   * - T6
     - The sample's library lacks most chain cells, so the rule for absent cells either failed the sample or skipped silently.
     - medium
     - A committed library (``--liberty``) must time every chain of its library and corner. A sample (``--sample``) times the chains whose cells it holds and prints the others.
     - ``test_a_chain_of_a_corner_without_its_library_fails``, the output of ``make timed``
   * - T7
     - One positive-unate stage per library let xor2_1 and mux2i_1 pass through negative arcs only.
     - medium
     - Every cell that has a positive-unate arc must be timed through one.
     - ``test_a_cell_timed_only_through_a_negative_arc_fails``
   * - T8
     - A stage of a slow input into a light load has a negative delay (hd inv_8 at 800 ps, -19.7 ps), which a reader of positive delays refuses, and a 0.1 % repeat is too tight for stages of a few ps.
     - medium
     - Stage delays may be negative, path delays and slews may not. A fresh run must repeat within the committed-model tolerance (0.1 % or 0.05 ps on delay, 0.5 % or 0.1 ps on slew).
     - ``test_a_negative_stage_delay_is_read``, ``test_a_fresh_run_must_repeat_the_committed_values``
   * - T9
     - OpenSTA's report begins with an ``input external delay`` row, a warning goes to stdout with exit code 0, and a Tcl error gives exit code 1.
     - medium
     - The reader takes the external-delay row, matches the header lines exactly, requires exit code 0 and an empty stderr, and fails on any warning or ``No paths found.``.
     - ``test_a_bad_report_fails``, ``test_a_missing_cell_fails``
   * - T10
     - A ramp that ends between steps has stopped the grid bench with a time step too small.
     - low
     - The chain's ramp starts as the grid bench's does, ending on a whole step, and the stop time is a whole number of steps.
     - the committed runs
   * - T11
     - The path gate hides stage errors of -11 % and +10 % on a path within 1.8 %.
     - low
     - ``runs/timed.md`` gives the range of stage errors of each path. They are not gated.
     - ``runs/timed.md``
   * - T12
     - The delays file named the stages, transition and load, but not the deck, so a change of step or ramp would leave the committed delays stale without notice.
     - low
     - A deck line (method, reltol, step, gmin and the ramp's rule) is written and compared on every read.
     - ``test_a_garbled_delays_file_fails``

The reviewer confirmed that ``set_case_analysis`` selects each ``when`` state's delay (hd a21oi_2 B1 rise 216.665, 257.097 and 275.844 ps for its three states, each equal to its own table) and that OpenSTA takes the slowest state with no case set, that the edge marks follow mux2i_1 S as its sense flips, that its own bilinear lookup equals OpenSTA on an inv_1 chain, that trap at 1 ps agrees with 0.25 ps within 0.01 % on an hdll chain at 800 ps and 60 fF, that every net of its chains crossed 50 % exactly once from the DC state, that the run length needed no doubling at tt or ss, and that each STA run took under a second.

Review of the main job and the grid step
----------------------------------------

The review of the release 2 plan named four findings on the main job and the grid step (N1 to N4). The table gives what was built for each and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - One cell that fails at ss_n40C_1v44 (a ring that does not settle, a grid point that raises) stopped extraction for both libraries, so no cell of the corner got a model or a Liberty, and every row was refused where the cell was inv_1.
     - high
     - Each worker extracts its own rows and makes its model. A failed cell is named with its reason and the others go on to their models and Liberty, and the run exits with 2. Only g and p wait for inv_1, which joins every run that lacks it.
     - ``test_a_failed_cell_is_listed_and_the_other_gets_its_model_and_liberty`` (a patch fails inv_1 in a clone, hdll inv_2 gets its model and Liberty)
   * - N2
     - With the grid reading the build's reference table after every bench, each cell's models were loaded twice (228.5 s over 22 cells at tt).
     - medium
     - The bench worker runs the grid on the deck it holds, after extracting its own rows, and records ``model_loads``.
     - ``test_a_main_job_loads_the_models_once_per_cell``, and ``model_loads`` of every model of the main-job run at tt_025C_1v80 (Budgets)
   * - N3
     - hd a21oi_2 passes at tt and misses at ss, so a tt-only build would write it.
     - high
     - The Liberty stage reads every other corner's verdict from the committed models (since the Liberty writer), and the main job's Liberty stage does the same.
     - ``test_a_miss_at_another_committed_corner_leaves_a_fresh_cell_out``
   * - N4
     - A step that follows the run makes values depend on batch composition and on run lengths from the build's own lines.
     - medium
     - Largest steps come from a fixed ladder, chosen per point from the kit's own tables, which read the same on every host, and only points of one rung share a transient. The convergence run recomposes the batches, which must repeat within the committed-model tolerance.
     - ``runs/grid-step.md``, ``test_a_change_of_1e_4_in_the_expected_runs_moves_no_point_and_no_batch``, ``test_a_point_whose_build_run_sits_on_a_rung_boundary_keeps_its_rung``
