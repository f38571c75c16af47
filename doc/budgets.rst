Budgets
=======

Characterisation costs are set by the cell deck, the corner and the grid's step rule. Every analysis simulates all 10 instances of a cell's deck, so a bench costs about the same whether it uses one instance or ten, and the large cells dominate. Each figure names the run that measured it, and earlier figures are kept in git. All runs were made on the 8-core machine of this project, with one ngspice thread per worker.

Main job
--------

``taskset -c 0,1 accord run --build build/reference --corner tt_025C_1v80 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 nor2_1 buf_2 --jobs 2`` on a clean clone of commit 41fa2b2 took 14 min 2 s for the 22 cells, from their netlists through every bench, the grid, the models and the Liberty, two workers on two cores of their own while other runs used the other six. The seconds below are wall time per bench for one worker, written by ``python runs/bench_costs.py build/reference tt_025C_1v80`` from the run's raw data and model files. The ring column adds up every arc at fanouts 1 to 4, load is the one load of the cell deck with the device models, and total is the worker's time. Memory is the worker's peak resident size.

.. csv-table::
   :header: "cell", "arcs", "load", "ELR", "array", "step", "pincap", "ring", "array frequency", "stage", "grid", "total", "model loads", "memory (MB)"

   hd a21oi_2, 5, 4.3, 0.6, 0.1, 0.7, 1.2, 25.9, 67.8, 17.5, 30.2, 148.2, 1, 272
   hd buf_1, 1, 4.5, 0.2, 0.0, 0.2, 0.3, 2.7, 4.5, 0.9, 2.4, 15.8, 1, 215
   hd buf_2, 1, 4.7, 0.3, 0.0, 0.3, 0.4, 9.9, 7.1, 1.5, 4.2, 28.4, 1, 218
   hd inv_1, 1, 3.7, 0.1, 0.0, 0.1, 0.2, 0.9, 2.4, 0.5, 1.9, 9.8, 1, 215
   hd inv_8, 1, 3.6, 0.6, 0.0, 0.7, 0.9, 5.3, 17.9, 3.8, 8.0, 40.7, 1, 305
   hd mux2i_1, 6, 5.2, 1.1, 0.1, 1.0, 2.1, 29.8, 69.1, 17.9, 29.4, 155.8, 1, 255
   hd nand2_1, 2, 4.2, 0.2, 0.0, 0.2, 0.3, 3.6, 10.2, 2.3, 5.7, 26.8, 1, 216
   hd nand3_1, 3, 3.8, 0.3, 0.0, 0.3, 0.5, 8.2, 21.4, 4.5, 9.2, 48.3, 1, 220
   hd nor2_1, 2, 3.3, 0.2, 0.0, 0.1, 0.3, 2.7, 7.3, 1.6, 5.6, 21.1, 1, 216
   hd o21ai_4, 5, 4.8, 1.4, 0.2, 1.7, 2.8, 58.6, 174.6, 44.7, 53.4, 342.2, 1, 376
   hd xor2_1, 4, 4.9, 0.5, 0.1, 0.5, 1.0, 16.9, 53.5, 11.2, 21.5, 110.0, 1, 254
   hdll a21oi_2, 5, 4.7, 0.4, 0.0, 0.5, 0.8, 14.9, 46.9, 9.8, 21.7, 99.7, 1, 225
   hdll buf_1, 1, 4.3, 0.2, 0.0, 0.2, 0.3, 3.4, 4.6, 1.0, 2.8, 16.9, 1, 219
   hdll buf_2, 1, 4.4, 0.2, 0.0, 0.2, 0.3, 10.6, 5.2, 1.2, 3.4, 25.6, 1, 219
   hdll inv_1, 1, 4.9, 0.1, 0.0, 0.1, 0.2, 1.1, 2.7, 0.6, 1.9, 11.7, 1, 219
   hdll inv_8, 1, 4.8, 0.1, 0.0, 0.1, 0.2, 1.1, 3.0, 0.6, 2.2, 12.2, 1, 219
   hdll mux2i_1, 6, 5.1, 1.3, 0.1, 1.3, 3.0, 39.4, 79.3, 16.4, 33.6, 179.5, 1, 260
   hdll nand2_1, 2, 6.0, 0.3, 0.0, 0.3, 0.5, 6.6, 13.3, 2.5, 5.7, 35.3, 1, 220
   hdll nand3_1, 3, 4.6, 0.3, 0.0, 0.3, 0.6, 10.2, 22.7, 4.6, 9.2, 52.5, 1, 224
   hdll nor2_1, 2, 4.5, 0.2, 0.0, 0.2, 0.5, 4.1, 11.3, 3.1, 7.1, 31.0, 1, 219
   hdll o21ai_4, 5, 4.7, 0.4, 0.1, 0.6, 1.0, 21.3, 47.9, 9.6, 22.8, 108.3, 1, 225
   hdll xor2_1, 4, 5.5, 0.6, 0.1, 0.6, 1.5, 21.3, 55.3, 11.1, 21.7, 117.6, 1, 258

The array frequency bench takes about half of each cell of several arcs, because it simulates 28 ring periods per arc and fanout (three warm-up and three measured periods at two, four and eight times the ring period) against about 11 for the ring. Every worker loaded the device models once (``model_loads``).

The same run at ss_n40C_1v44 on five cores (``taskset -c 2-6 accord run --build build/ss --corner ss_n40C_1v44 --cells ... --jobs 5``, commit 41fa2b2, not committed) took 8 min 2 s, with every fanout-3, step and unseen-point gate of the 22 cells passing.

Grid bench
----------

The grid runs each point at a largest step from the ladder (Method, NLDM grid and model). Over the 22 cells at tt_025C_1v80 its workers spent 304 s in the main job above, against 1577 s that the committed models of the fixed 1 ps step record (``runs/grid-renewal.md``, whose 1 ps seconds were measured with other runs sharing the cores). With the 1 ps step the grid of the 22 cells took 18 min 17 s on two cores (commit 22be15e).

``taskset -c 2,3 accord grid --build build/ss --corner ss_n40C_1v44 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 nor2_1 buf_2 --jobs 2`` took 4 min 13 s for the 22 cells at ss_n40C_1v44 on the reference data of the run above (commit 41fa2b2), against the 25 min budget and about 67 min that the 1 ps step was expected to take there.

The grid shares one deck load and a few transients among many points. ``python runs/grid_decks.py --library hd --cell nand3_1 --corner tt_025C_1v80`` (commit 41fa2b2 with the script of the working tree, core 7 of its own) ran the 98 training point-edges of hd nand3_1 A in 3.1 s of deck load and 2.8 s of 13 transients. The same points as 98 decks of one cell instance, each in a fresh process that loads the device models again, as a characteriser that writes one deck per point does, took 452.6 s, 76.8 times as long, 75 % of it in model loads, with every delay and slew within 0.12 ps.

Proofs and consumers
--------------------

``accord timed --simulate --write --jobs 4`` simulated the ten timed chains in 27.6 s at commit bccc1c8, each 6.5 s to 11.2 s of which about 6 s is its deck load, and ``make timed`` times 24 chain edges in OpenSTA and two chains afresh in 14.2 s. ``accord playback --simulate --write --jobs 2`` simulated the eight effort chains in 80 s at commit a7bf920, and ``make playback`` took 16.8 s at 19df7c0. ``signoff``'s liberty, logic, reference and arcs checks take seconds a configuration, and its fanout-3 benches at three corners take most of its time in CI.

Against the architecture
------------------------

.. list-table::
   :header-rows: 1

   * - item
     - budget
     - measured
   * - ``.ci/run`` on 2 cores, with ``signoff`` and fault rebuilds
     - 45 min
     - 12 min 48 s (clean clone of 5cb6b74, ``taskset -c 0,1``, empty HOME, ``make test`` 732 s, pytest 376 s with 2795 tests), 15 min 0 s before the ladder step rule (2d867d5)
   * - every cell of the specification, both libraries, one corner, 8 cores
     - 40 min
     - 14 min 2 s for the 22 cells at tt_025C_1v80 on two cores, grid and Liberty included (commit 41fa2b2)
   * - hd o21ai_4 on one core, a quarter of its 2025 s
     - 506 s
     - 342.2 s with its grid, 288.8 s of benches (commit 41fa2b2, one core per worker)
   * - the grid bench, every written cell, both libraries, one corner, 2 cores
     - 25 min
     - 4 min 13 s at ss_n40C_1v44 and 304 s of worker time at tt_025C_1v80 (commit 41fa2b2)
   * - worker memory
     - 2 GB
     - 376 MB (hd o21ai_4, commit 41fa2b2)
