Design review
=============

The project answers each finding of the design review of the architecture (R1 to R11) and each case of the second review of the plan (S1 to S4) in the table below. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it.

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
