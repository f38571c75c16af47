Budgets
=======

The cost of characterisation is set by the cell deck and the corner. Every analysis simulates all 10 instances of the deck, so a bench costs about the same whether it uses one instance or ten, and the large cells dominate. Each figure below names the run that measured it. All runs were made on the 8-core machine of this project, with one ngspice thread per worker.

Bench costs
-----------

Seconds of wall time per bench for one worker, and the worker's peak resident memory. The ring column adds up all arcs at fanouts 1 to 4, and the stage column all arcs. The rows below come from ``taskset -c 0,1 accord run --build build2 --corner tt_025C_1v80 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 --jobs 2`` on a clean clone of commit 7e72697, two workers on two cores of their own, so each worker had one core. Other runs used the remaining six cores at the same time.

.. list-table::
   :header-rows: 1

   * - cell
     - arcs
     - load
     - ELR
     - array
     - step
     - ring
     - stage
     - total
     - memory (MB)
   * - hd inv_1
     - 1
     - 13.0
     - 0.3
     - 0.0
     - 0.3
     - 2.7
     - 1.7
     - 18.1
     - 160
   * - hd nand3_1
     - 3
     - 14.0
     - 1.1
     - 0.1
     - 1.1
     - 28.2
     - 14.0
     - 58.5
     - 165
   * - hd a21oi_2
     - 5
     - 14.2
     - 2.1
     - 0.3
     - 2.2
     - 82.4
     - 45.8
     - 146.9
     - 217
   * - hd o21ai_4
     - 5
     - 14.0
     - 4.9
     - 0.3
     - 5.4
     - 209.7
     - 123.4
     - 357.7
     - 320
   * - hd inv_8
     - 1
     - 12.9
     - 3.6
     - 0.0
     - 3.3
     - 21.2
     - 12.2
     - 53.2
     - 250
   * - hd nand2_1
     - 2
     - 12.7
     - 0.6
     - 0.0
     - 0.7
     - 10.8
     - 5.8
     - 30.6
     - 161
   * - hd xor2_1
     - 4
     - 14.2
     - 2.0
     - 0.2
     - 2.2
     - 45.2
     - 28.0
     - 91.8
     - 199
   * - hd mux2i_1
     - 6
     - 11.7
     - 2.7
     - 0.2
     - 3.5
     - 89.8
     - 59.5
     - 167.3
     - 200
   * - hd buf_1
     - 1
     - 12.0
     - 0.6
     - 0.0
     - 0.5
     - 6.5
     - 2.7
     - 22.4
     - 160
   * - hdll inv_1
     - 1
     - 13.8
     - 0.6
     - 0.0
     - 0.7
     - 4.2
     - 1.6
     - 21.0
     - 164
   * - hdll nand3_1
     - 3
     - 13.6
     - 1.1
     - 0.1
     - 1.1
     - 31.6
     - 14.4
     - 61.8
     - 169
   * - hdll a21oi_2
     - 5
     - 14.2
     - 1.2
     - 0.1
     - 1.2
     - 47.8
     - 27.0
     - 91.5
     - 170
   * - hdll o21ai_4
     - 5
     - 13.5
     - 1.0
     - 0.1
     - 1.1
     - 48.6
     - 24.0
     - 88.4
     - 170
   * - hdll inv_8
     - 1
     - 12.0
     - 0.3
     - 0.0
     - 0.4
     - 2.4
     - 1.8
     - 16.9
     - 164
   * - hdll nand2_1
     - 2
     - 10.3
     - 0.4
     - 0.0
     - 0.5
     - 8.5
     - 6.0
     - 25.7
     - 164
   * - hdll xor2_1
     - 4
     - 10.2
     - 1.7
     - 0.1
     - 1.5
     - 44.9
     - 28.7
     - 87.2
     - 203
   * - hdll mux2i_1
     - 6
     - 10.2
     - 2.4
     - 0.2
     - 2.4
     - 88.7
     - 57.8
     - 161.6
     - 204
   * - hdll buf_1
     - 1
     - 13.5
     - 0.8
     - 0.0
     - 0.5
     - 7.8
     - 2.7
     - 25.2
     - 164

hd o21ai_4 takes 358 s on one core against 2025 s with the 20-instance deck (commit 6d705d9), under the quarter (506 s) that the revision aimed at. Its rings fell from 1793 s to about 200 s, and its stage bench, still on gear at a two-thousandth of the fanout-3 period, is now about 30 % of the cell. The hd cells cost more than their hdll twins because hd draws every finger as its own device line (24 on hd o21ai_4 against 6 with ``m = 4`` in hdll), and ngspice's cost follows the number of device instances. The positive-unate cells cost what their negative-unate neighbours of the same size cost: mux2i_1 with six arcs is the dearest after hd o21ai_4, and buf_1, whose deck holds inv_1 as stage 5, costs about as much as inv_1.

The corner's cells, both libraries, were run twice from clean clones of 7e72697. The 2-core run shared the machine with the runs on the other six cores, and the first run of the twelve negative-unate cells at fdbc908 (5 min 46 s on 8 cores, 7 min 36 s on 2) is kept for comparison.

.. list-table::
   :header-rows: 1

   * - run
     - cores
     - wall time
     - largest worker
   * - ``accord run --build build/reference --corner tt_025C_1v80 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 --jobs 8``
     - 8
     - 4 min 47 s
     - 332 MB (hd o21ai_4, 284 s)
   * - the run of the table above
     - 2
     - 13 min 33 s
     - 320 MB (hd o21ai_4)

On 8 cores the corner ends with hd o21ai_4, which started in the first group of eight and took 284 s. The first cells at the three corners ran as ``accord run --build build/first --corner CORNER --cells inv_1 nand3_1 --jobs 4`` at commit 0467a67 on a clone of their own (the version of ``runs/first-cells.md`` committed in 6f4551d).

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - arcs
     - load
     - ELR
     - array
     - step
     - ring
     - stage
     - total
     - memory (MB)
   * - tt_025C_1v80
     - hd inv_1
     - 1
     - 10.0
     - 0.2
     - 0.0
     - 0.3
     - 2.2
     - 1.5
     - 14.1
     - 160
   * - tt_025C_1v80
     - hd nand3_1
     - 3
     - 10.9
     - 0.6
     - 0.0
     - 0.7
     - 24.5
     - 9.7
     - 46.5
     - 165
   * - tt_025C_1v80
     - hdll inv_1
     - 1
     - 11.8
     - 0.3
     - 0.0
     - 0.3
     - 2.5
     - 1.1
     - 16.1
     - 164
   * - tt_025C_1v80
     - hdll nand3_1
     - 3
     - 9.5
     - 1.0
     - 0.1
     - 1.1
     - 23.3
     - 11.1
     - 46.1
     - 169
   * - ss_n40C_1v44
     - hd inv_1
     - 1
     - 11.4
     - 0.2
     - 0.0
     - 0.2
     - 9.7
     - 2.3
     - 23.8
     - 160
   * - ss_n40C_1v44
     - hd nand3_1
     - 3
     - 10.9
     - 0.7
     - 0.1
     - 1.2
     - 66.5
     - 9.2
     - 88.6
     - 167
   * - ss_n40C_1v44
     - hdll inv_1
     - 1
     - 11.5
     - 0.3
     - 0.0
     - 0.4
     - 6.5
     - 1.1
     - 19.8
     - 164
   * - ss_n40C_1v44
     - hdll nand3_1
     - 3
     - 11.5
     - 0.8
     - 0.1
     - 1.1
     - 65.7
     - 10.8
     - 90.1
     - 170
   * - ff_100C_1v95
     - hd inv_1
     - 1
     - 12.2
     - 0.2
     - 0.0
     - 0.3
     - 2.7
     - 1.7
     - 17.2
     - 160
   * - ff_100C_1v95
     - hd nand3_1
     - 3
     - 11.1
     - 0.7
     - 0.1
     - 0.6
     - 23.4
     - 13.5
     - 49.3
     - 166
   * - ff_100C_1v95
     - hdll inv_1
     - 1
     - 11.7
     - 0.2
     - 0.0
     - 0.3
     - 2.8
     - 1.6
     - 16.5
     - 164
   * - ff_100C_1v95
     - hdll nand3_1
     - 3
     - 10.0
     - 0.7
     - 0.1
     - 0.7
     - 25.2
     - 14.5
     - 51.2
     - 169

At ss_n40C_1v44 the 32 rings took 44 runs, because the first ring of each cell still meets a start-up of 9.5 to 23 periods with an allowance of one. Against the 20-instance deck the nand3_1 cells cost a sixth to a quarter as much at every corner.

Array frequency bench
---------------------

The array frequency bench runs after the rings, one transient per arc and fanout with three warm-up and three measured periods at two, four and eight times the ring's period, so it simulates 28 ring periods against the ring's 11 or so. It costs about 2.4 times the rings of a cell. The rows below come from ``accord run --build build/reference --corner tt_025C_1v80 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 --jobs 5`` on a clean clone of commit d5bbe04, the run that ``runs/tt-reference.md`` reported at the time. Three more workers ran the first cells of ``runs/first-cells.md`` on the other cores for the first 8.5 minutes, so a worker did not always have a core of its own. Seconds of wall time per bench, with the ring and array columns summed over every arc and fanout.

.. list-table::
   :header-rows: 1

   * - cell
     - arcs
     - ring
     - array frequency
     - stage
     - total
     - memory (MB)
   * - hd a21oi_2
     - 5
     - 88.9
     - 245.7
     - 49.7
     - 403.3
     - 219
   * - hd buf_1
     - 1
     - 5.3
     - 12.2
     - 3.1
     - 31.6
     - 162
   * - hd inv_1
     - 1
     - 2.6
     - 7.3
     - 1.8
     - 25.7
     - 162
   * - hd inv_8
     - 1
     - 21.1
     - 66.2
     - 14.3
     - 121.9
     - 251
   * - hd mux2i_1
     - 6
     - 93.9
     - 241.0
     - 55.0
     - 408.9
     - 202
   * - hd nand2_1
     - 2
     - 11.3
     - 30.9
     - 6.7
     - 63.3
     - 162
   * - hd nand3_1
     - 3
     - 29.8
     - 72.7
     - 18.8
     - 137.9
     - 167
   * - hd o21ai_4
     - 5
     - 220.8
     - 539.6
     - 86.8
     - 875.9
     - 323
   * - hd xor2_1
     - 4
     - 45.3
     - 166.3
     - 30.7
     - 259.3
     - 201
   * - hdll a21oi_2
     - 5
     - 47.0
     - 100.7
     - 27.6
     - 189.9
     - 171
   * - hdll buf_1
     - 1
     - 7.6
     - 12.4
     - 2.3
     - 34.5
     - 166
   * - hdll inv_1
     - 1
     - 3.6
     - 7.4
     - 1.6
     - 27.6
     - 166
   * - hdll inv_8
     - 1
     - 2.9
     - 6.1
     - 1.5
     - 21.5
     - 166
   * - hdll mux2i_1
     - 6
     - 87.7
     - 195.3
     - 33.7
     - 342.5
     - 206
   * - hdll nand2_1
     - 2
     - 10.6
     - 21.4
     - 4.3
     - 47.4
     - 166
   * - hdll nand3_1
     - 3
     - 29.0
     - 74.7
     - 11.9
     - 131.1
     - 170
   * - hdll o21ai_4
     - 5
     - 45.4
     - 100.6
     - 24.4
     - 186.8
     - 172
   * - hdll xor2_1
     - 4
     - 58.2
     - 140.4
     - 32.6
     - 248.1
     - 205

The whole corner, both libraries, took 14 min 42 s on five workers, within the 40 minutes of the budget for eight cores. hd o21ai_4 is the dearest cell at 876 s, 540 s of it in the array. The first cells at the three corners (``accord run --build build/first --corner CORNER --cells inv_1 nand3_1 --jobs 3`` on the same clone) took 156 s at tt_025C_1v80, 210 s at ss_n40C_1v44 and 141 s at ff_100C_1v95, each set by nand3_1, whose array bench took 50 to 72 s.

Pin-capacitance bench
---------------------

The pincap bench runs after the step bench with one arc and input edge per instance, so inv_1 takes one transient and nand3_1, with six edges, also one. Each transient lasts its ramp and ten output transitions or ramps, about 1.9 ns for hd nand3_1 at tt_025C_1v80, at a step limit of a two-hundredth of the ramp. The rows below come from ``accord run --build build/pincap --corner CORNER --cells inv_1 nand3_1 --jobs 2`` at commit ea30fbc, one corner at a time on a machine shared with other runs. Seconds of wall time per bench, beside the step bench, which runs the same number of edges.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - input edges
     - step
     - pincap
     - total
   * - tt_025C_1v80
     - hd inv_1
     - 2
     - 0.17
     - 0.28
     - 14.9
   * - tt_025C_1v80
     - hd nand3_1
     - 6
     - 0.62
     - 1.10
     - 76.7
   * - tt_025C_1v80
     - hdll inv_1
     - 2
     - 0.23
     - 0.31
     - 15.9
   * - tt_025C_1v80
     - hdll nand3_1
     - 6
     - 0.64
     - 1.10
     - 75.9
   * - ss_n40C_1v44
     - hd inv_1
     - 2
     - 0.17
     - 0.49
     - 21.5
   * - ss_n40C_1v44
     - hd nand3_1
     - 6
     - 0.59
     - 1.74
     - 128.8
   * - ss_n40C_1v44
     - hdll inv_1
     - 2
     - 0.16
     - 0.49
     - 20.3
   * - ss_n40C_1v44
     - hdll nand3_1
     - 6
     - 0.61
     - 1.69
     - 123.3
   * - ff_100C_1v95
     - hd inv_1
     - 2
     - 0.20
     - 0.33
     - 17.6
   * - ff_100C_1v95
     - hd nand3_1
     - 6
     - 0.76
     - 1.23
     - 87.3
   * - ff_100C_1v95
     - hdll inv_1
     - 2
     - 0.35
     - 0.45
     - 18.6
   * - ff_100C_1v95
     - hdll nand3_1
     - 6
     - 0.67
     - 1.04
     - 90.2

The bench costs 0.3 to 0.5 s on inv_1 and 1.0 to 1.7 s on nand3_1, under 2 % of either cell. In the run of the reference data with nor2_1 and buf_2 (``accord run --build build/reference --corner tt_025C_1v80 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 nor2_1 buf_2 --jobs 5`` on a clean clone of commit 3535955) the bench took 57.9 s of the 22 workers' 3,613 s, at most 12.7 s for a cell (hd o21ai_4, whose five arcs take ten instances in one pass). The whole corner took 14 min 40 s, with the first cells' runs at the three corners (two workers) and ``make signoff-cells`` of the same code sharing the 8 cores. hd o21ai_4 took 877 s, and the two spare cells 42 s to 67 s each. The first cells took 175 s at tt_025C_1v80 on two workers of the same clone. ``runs/pin_loads.py`` at the same commit took 0.27 to 1.47 s per cell and point at tt_025C_1v80, at 100 ps into 10 fF and at 500 ps into 2 fF alike.

The 20-instance deck
--------------------

The tables below measured the first deck, in which every analysis simulated 20 instances, with the same columns. The rows below come from the runs that the version of ``runs/first-cells.md`` at commit 4e25f96 reported: ``accord run --corner CORNER --cells inv_1 nand3_1 --jobs 4`` at commit 1f3d825 for tt_025C_1v80 and ss_n40C_1v44, which ran at the same time with eight workers on eight cores, and at commit e0d9283 for ff_100C_1v95, which ran with four workers on six cores. The two commits have the same code.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - arcs
     - load
     - ELR
     - array
     - step
     - ring
     - stage
     - total
     - memory (MB)
   * - tt_025C_1v80
     - hd inv_1
     - 1
     - 12.4
     - 0.8
     - 0.0
     - 0.8
     - 19.8
     - 2.7
     - 36.5
     - 160
   * - tt_025C_1v80
     - hdll inv_1
     - 1
     - 12.3
     - 0.7
     - 0.0
     - 0.7
     - 22.9
     - 4.0
     - 40.6
     - 164
   * - tt_025C_1v80
     - hd nand3_1
     - 3
     - 13.8
     - 2.0
     - 0.1
     - 1.7
     - 194.2
     - 31.0
     - 242.9
     - 217
   * - tt_025C_1v80
     - hdll nand3_1
     - 3
     - 14.1
     - 2.6
     - 0.2
     - 2.6
     - 188.4
     - 31.9
     - 239.8
     - 220
   * - ss_n40C_1v44
     - hd inv_1
     - 1
     - 11.8
     - 0.5
     - 0.0
     - 0.6
     - 46.2
     - 2.6
     - 61.7
     - 160
   * - ss_n40C_1v44
     - hdll inv_1
     - 1
     - 13.4
     - 0.6
     - 0.0
     - 0.7
     - 47.0
     - 2.5
     - 64.3
     - 164
   * - ss_n40C_1v44
     - hd nand3_1
     - 3
     - 13.1
     - 2.1
     - 0.2
     - 2.2
     - 324.3
     - 28.6
     - 370.6
     - 220
   * - ss_n40C_1v44
     - hdll nand3_1
     - 3
     - 13.9
     - 2.1
     - 0.2
     - 2.5
     - 268.0
     - 29.2
     - 316.0
     - 222
   * - ff_100C_1v95
     - hd inv_1
     - 1
     - 11.2
     - 0.7
     - 0.0
     - 0.8
     - 23.1
     - 4.3
     - 40.0
     - 160
   * - ff_100C_1v95
     - hdll inv_1
     - 1
     - 10.8
     - 0.5
     - 0.0
     - 0.5
     - 22.2
     - 3.9
     - 37.9
     - 164
   * - ff_100C_1v95
     - hd nand3_1
     - 3
     - 11.4
     - 2.8
     - 0.4
     - 2.4
     - 221.2
     - 28.6
     - 266.8
     - 217
   * - ff_100C_1v95
     - hdll nand3_1
     - 3
     - 11.8
     - 2.6
     - 0.3
     - 2.5
     - 219.1
     - 28.9
     - 265.1
     - 221

The same command with ``--library sky130_fd_sc_hd --cells nand3_1 --jobs 1`` at commit 19785e2, one worker alone on one core, gave the rows below, so the figures above carry little contention.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - arcs
     - load
     - ELR
     - array
     - step
     - ring
     - stage
     - total
     - memory (MB)
   * - tt_025C_1v80
     - hd nand3_1
     - 3
     - 7.8
     - 2.2
     - 0.2
     - 2.2
     - 211.7
     - 31.7
     - 255.9
     - 216
   * - ss_n40C_1v44
     - hd nand3_1
     - 3
     - 10.7
     - 1.9
     - 0.2
     - 2.2
     - 341.5
     - 30.9
     - 387.4
     - 220

The ss rings cost 1.4 to 2.3 times the tt rings, because every ring at ss_n40C_1v44 first crosses VDD/2 between 9.5 and 23 periods after its release. The 32 rings at ss took 48 runs, against 32 at tt and ff. Against the first cells' run at commit 64f665d (below) the tt rings cost 1.2 to 1.5 times as much. The first run of a ring now covers 4 periods of start-up beside its 16 cycles, and the fanout-1 guess from the ELR is 0.43 to 0.73 of the period, so those rings run with a step finer than P/400. The stage bench costs 1.7 to 1.8 times as much, because the chain is driven for two whole periods of the fanout-3 ring and run a second time from the other rail, with a step of a two-thousandth of the fanout-3 period instead of the fanout-4 period.

The first cells' run (``make run JOBS=4`` at commit 64f665d, four workers on four cores) and the budget run of hd o21ai_4 (``accord run --library sky130_fd_sc_hd --cells o21ai_4 --jobs 1`` at commit 6d705d9, on one core of its own) measured the benches before the corners were added.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - arcs
     - load
     - ELR
     - array
     - step
     - ring
     - stage
     - total
     - memory (MB)
   * - tt_025C_1v80
     - hd inv_1
     - 1
     - 9.9
     - 0.6
     - 0.0
     - 0.5
     - 16.2
     - 1.5
     - 28.7
     - 160
   * - tt_025C_1v80
     - hdll inv_1
     - 1
     - 9.8
     - 0.5
     - 0.0
     - 0.5
     - 13.8
     - 2.3
     - 26.9
     - 164
   * - tt_025C_1v80
     - hd nand3_1
     - 3
     - 10.7
     - 1.6
     - 0.1
     - 1.8
     - 138.0
     - 18.1
     - 170.3
     - 217
   * - tt_025C_1v80
     - hdll nand3_1
     - 3
     - 13.2
     - 2.7
     - 0.2
     - 2.7
     - 150.1
     - 18.5
     - 187.4
     - 222
   * - tt_025C_1v80
     - hd o21ai_4
     - 5
     - 17.1
     - 13.0
     - 1.3
     - 14.0
     - 1792.8
     - 186.8
     - 2025.0
     - 531

In the o21ai_4 run every fanout-1 ring needed a second run, because the first period estimate assumes a 4 fF stage load and the o21ai_4 stage carries several times more. The rings took 89 % of the cell's time. The load column includes parsing the combined models and the 20 instances, which took 7.8 s to 17.1 s against the 6.3 s that the architecture measured for the models alone.

CI
--

.. list-table::
   :header-rows: 1

   * - run
     - cores
     - ``.ci/run``
     - ``make test``
   * - clean clone of f6af954, ``HOME`` an empty folder
     - 8
     - 10 min 40 s
     - 568 s
   * - clean clone of 6d705d9, ``HOME`` unset, ``taskset -c 0,1``
     - 2
     - 11 min 1 s
     - 602 s
   * - clean clone of e0d9283, ``HOME`` an empty folder, ``taskset -c 0,1``
     - 2
     - 23 min 12 s
     - 1320 s
   * - clean clone of d86b595 (10-instance deck), ``HOME`` an empty folder, ``taskset -c 0,1``
     - 2
     - 10 min 12 s
     - 555 s
   * - clean clone of 6f4551d (positive-unate rings, hd xor2_1 in ``signoff/hd.toml``), ``HOME`` an empty folder, ``taskset -c 0,1``
     - 2
     - 17 min 44 s
     - 991 s
   * - clean clone of 5aadc79 (pincap bench, g and p, the effort playback), ``HOME`` an empty folder, ``taskset -c 0,1``
     - 2
     - 18 min 24 s
     - 1050 s
   * - clean clone of 09efc09 (Liberty writer, the sample with nand2_1 and buf_1, seven ``signoff`` configurations), ``HOME`` an empty folder, ``taskset -c 0,1``
     - 2
     - 16 min 28 s
     - 952 s
   * - clean clone of e6065ef under ``/work``, so that ``signoff``'s lock check ran, ``HOME`` an empty folder, ``taskset -c 0,1``
     - 2
     - 20 min 34 s
     - 1190 s

In the 2-core run of 09efc09 pytest took 427 s with 2576 tests. The sample's reference runs at tt_025C_1v80 took 12 s (inv_1) to 50 s (hd nand3_1) a cell and its grid 10 s to 64 s, inv_1's run and grid at the slow and fast corners 10 s to 17 s each, and ``signoff`` spent 78 s on ``signoff/hd.toml`` (36 s of it in the fanout-3 benches), 51 s on ``signoff/hdll.toml``, 76 s and 49 s on the two corner configurations, whose benches run at ss_n40C_1v44 and ff_100C_1v95, 14 s and 13 s on the two library configurations and 9 s on ``signoff/hd-sense.toml``, the four ``[[fault]]`` rebuilds included. Writing every Liberty, checking the committed libraries and the Yosys mappings took under a minute together. In the 2-core run of 5aadc79 pytest took 572 s with 2294 tests, and ``make playback`` recomputed the eight chains and simulated hd-4 and hdll-4 afresh in 15 s each, every one of their 28 delays within 0.1 %. In the 2-core run of 6d705d9 pytest took 30 s, and ``signoff`` spent 120 s on the hd benches, 138 s on the hdll benches and 42 s on the two faults. The rest of ``make test`` was the characterisation of the four cells, and the remaining minute of ``.ci/run`` installs the virtual environment.

The 2-core run of e0d9283 added the slow and fast corners. Its ``make test`` splits as below, against the run of 6d705d9.

.. list-table::
   :header-rows: 1

   * - part
     - e0d9283 (s)
     - 6d705d9 (s)
   * - pytest, with the ngspice tests of the ss rings, the stage chain and the interrupts
     - 211
     - 30
   * - four cells at tt_025C_1v80 (``make run``)
     - 342
     - about 270
   * - inv_1 of both libraries at ss_n40C_1v44 and ff_100C_1v95 (``make corners``)
     - 95
     - none
   * - ``signoff`` benches of ``signoff/hd.toml``, at three corners against one
     - 307
     - 120
   * - ``signoff`` benches of ``signoff/hdll.toml``, at three corners against one
     - 319
     - 138
   * - the two ``[[fault]]`` rebuilds
     - 43
     - 42

The corners thus add about 12 minutes, most of it in ``signoff``'s own benches at ss_n40C_1v44, where each nand3_1 bench runs its rings through a start-up of 10 to 23 periods.

With the 10-instance deck (d86b595) ``make test`` took 555 s on 2 cores. pytest took 255 s with 797 tests, among them the new bank, tight-reference and ss ring tests. The CI sample at tt_025C_1v80 took 68 s, inv_1 at ss_n40C_1v44 and ff_100C_1v95 21 s and 17 s, and ``signoff`` spent 76 s on the hd benches and 77 s on the hdll benches at three corners and 33 s on the two faults. At 6f4551d ``make test`` took 991 s. pytest took 471 s with 815 tests, of which the characterisation of hd buf_1 and hd xor2_1 for the positive-unate tests is the new part, and ``signoff`` spent 234 s on the hd benches with xor2_1 at three corners, 96 s on the hdll benches and 42 s on the two faults. At 687a829, with the array frequency bench, ``make test`` took 1120 s. pytest took 588 s with 1021 tests, the CI sample at tt_025C_1v80 152 s (nand3_1 about 100 s a library), inv_1 at ss_n40C_1v44 and ff_100C_1v95 33 s and 25 s, and ``signoff``, whose benches run no array, spent 210 s on the hd benches, 69 s on the hdll benches and 33 s on the three faults.

Step load
---------

The step bench takes the same number of time points at 50 pF as at 1 pF, because its time step scales with the expected discharge. Over the 54 cell and corner runs of the review of the step-load check the bench took 107.7 s at 50 pF against 110.3 s at 1 pF. In the run of the reference data at commit 50683da (``accord run --build build/reference --corner tt_025C_1v80 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 --jobs 5`` on a clean clone) the step bench took 41 s of the 18 workers' 4,581 s, at most 8.1 s for a cell (hd o21ai_4). That run took 19 min 22 s, with the first cells' runs at the three corners (three workers) and two probe processes sharing the 8 cores, and hd o21ai_4 took 1,156 s there. The first cells took 192 s at tt_025C_1v80, 243 s at ss_n40C_1v44 and 185 s at ff_100C_1v95 on three workers of the same clone.

Effort playback
---------------

A chain runs in a worker of its own, which loads one deck with the models and every stage and copy, and runs two transients at a largest step of P/2000. The rows below come from ``accord playback --simulate --write --jobs 2 --stages`` at commit a7bf920, two workers at a time while other runs shared the 8 cores, in seconds of wall time per chain. The eight chains took 80 s in all.

.. list-table::
   :header-rows: 1

   * - chain
     - stages
     - deck load
     - four edges
     - one edge
     - total
     - time points
   * - hd-1
     - 8
     - 12.2
     - 5.9
     - 2.0
     - 20.1
     - 5250
   * - hd-2
     - 8
     - 11.7
     - 5.3
     - 2.0
     - 19.0
     - 5262
   * - hd-3
     - 8
     - 14.3
     - 18.0
     - 6.3
     - 38.5
     - 6702
   * - hd-4
     - 6
     - 11.2
     - 3.4
     - 0.8
     - 15.3
     - 5292
   * - hdll-1
     - 8
     - 10.9
     - 4.7
     - 1.2
     - 16.9
     - 5230
   * - hdll-2
     - 8
     - 9.8
     - 2.4
     - 0.7
     - 12.9
     - 5240
   * - hdll-3
     - 8
     - 10.1
     - 7.4
     - 2.6
     - 20.1
     - 6614
   * - hdll-4
     - 6
     - 8.8
     - 2.4
     - 0.6
     - 11.8
     - 5270

The committed delays were written again at commit ad29fd3, when the driver took its copies of stage 1, by ``accord playback --simulate --write --jobs 4`` with four workers at a time. The eight chains took 50 s in all, from 14.7 s (hd-4) to 34.7 s (hd-3) each. Loading the deck takes 9 to 14 s of each chain, and the transients 3 to 24 s. hd-3 is the dearest. It holds three o21ai_4 stages, whose hd netlist has 24 devices against 6 with multipliers in hdll, and 20 copies. Recomputing the gate of every committed chain from the committed files takes under a second. ``taskset -c 0,1 make playback JOBS=2`` at commit 19df7c0, which recomputes every chain and simulates hd-4 and hdll-4 afresh side by side, took 16.8 s on two cores. Its two chains took 14.2 s and 15.2 s, and repeated each of their 28 committed delays within 0.1 %.

Timed paths
-----------

Each chain runs in a worker of its own, which loads one deck with the models, every stage and copy, and runs one transient per output edge at a fixed 1 ps step. The rows come from ``accord timed --simulate --write --jobs 4`` on a clean clone of commit bccc1c8, four workers at a time on the 8 cores, in seconds of wall time. The ten chains took 27.6 s in all, and every run ended at its first length (the ramp and 2 ns).

.. list-table::
   :header-rows: 1

   * - chain
     - stages
     - deck load
     - rise
     - fall
     - total
   * - hd-1
     - 7
     - 5.7
     - 0.5
     - 0.5
     - 6.7
   * - hd-2
     - 8
     - 7.1
     - 2.0
     - 2.1
     - 11.2
   * - hd-3
     - 7
     - 6.1
     - 2.0
     - 2.0
     - 10.1
   * - hd-ss
     - 5
     - 5.8
     - 0.4
     - 0.4
     - 6.5
   * - hd-ff
     - 5
     - 6.1
     - 0.3
     - 0.2
     - 6.6
   * - hdll-1
     - 6
     - 6.2
     - 0.4
     - 0.4
     - 7.1
   * - hdll-2
     - 8
     - 6.6
     - 1.3
     - 1.2
     - 9.1
   * - hdll-3
     - 7
     - 6.4
     - 0.8
     - 0.8
     - 8.0
   * - hdll-ss
     - 5
     - 6.1
     - 0.4
     - 0.3
     - 6.8
   * - hdll-ff
     - 5
     - 6.3
     - 0.3
     - 0.3
     - 6.9

``make timed``, which times the 24 chain edges in OpenSTA and simulates hd-1 and hdll-1 afresh, took 14.2 s of wall time at commit bccc1c8 with the working tree's changes, on 8 cores while nothing else ran. One OpenSTA run of a chain on a committed library takes under a second.

Grid bench
----------

The grid bench costs what its transients simulate, because every run holds the largest step at 1 ps. The committed models of every characterised cell at tt_025C_1v80 were made by ``accord grid --build build/grid --corner tt_025C_1v80 --jobs 2`` on a clean clone of commit 22be15e, pinned to two cores by ``taskset -c 4,5`` while other runs shared the other six. It took 18 min 17 s for the 22 cells, 130 point-edges an arc and 8,060 in all, with no rerun. Each model file records its cell's cost, and the table below repeats it in seconds of wall time.

.. list-table::
   :header-rows: 1

   * - library
     - cell
     - arcs
     - point-edges
     - transients
     - simulated (ns)
     - deck load (s)
     - grid (s)
   * - sky130_fd_sc_hd
     - a21oi_2
     - 5
     - 650
     - 65
     - 113.7
     - 10.1
     - 231.4
   * - sky130_fd_sc_hd
     - buf_1
     - 1
     - 130
     - 15
     - 35.4
     - 9.5
     - 14.4
   * - sky130_fd_sc_hd
     - buf_2
     - 1
     - 130
     - 15
     - 38.3
     - 9.9
     - 20.9
   * - sky130_fd_sc_hd
     - inv_1
     - 1
     - 130
     - 14
     - 41.0
     - 8.3
     - 10.8
   * - sky130_fd_sc_hd
     - inv_8
     - 1
     - 130
     - 14
     - 30.2
     - 11.5
     - 66.9
   * - sky130_fd_sc_hd
     - mux2i_1
     - 6
     - 780
     - 79
     - 157.4
     - 12.6
     - 273.0
   * - sky130_fd_sc_hd
     - nand2_1
     - 2
     - 260
     - 27
     - 74.2
     - 11.8
     - 37.6
   * - sky130_fd_sc_hd
     - nand3_1
     - 3
     - 390
     - 40
     - 114.4
     - 8.5
     - 87.0
   * - sky130_fd_sc_hd
     - nor2_1
     - 2
     - 260
     - 27
     - 63.9
     - 9.6
     - 31.1
   * - sky130_fd_sc_hd
     - o21ai_4
     - 5
     - 650
     - 65
     - 92.0
     - 14.6
     - 346.7
   * - sky130_fd_sc_hd
     - xor2_1
     - 4
     - 520
     - 53
     - 114.6
     - 12.8
     - 179.1
   * - sky130_fd_sc_hdll
     - a21oi_2
     - 5
     - 650
     - 65
     - 90.2
     - 8.6
     - 71.9
   * - sky130_fd_sc_hdll
     - buf_1
     - 1
     - 130
     - 15
     - 28.0
     - 10.9
     - 12.6
   * - sky130_fd_sc_hdll
     - buf_2
     - 1
     - 130
     - 15
     - 30.0
     - 11.2
     - 14.8
   * - sky130_fd_sc_hdll
     - inv_1
     - 1
     - 130
     - 14
     - 30.8
     - 9.5
     - 8.2
   * - sky130_fd_sc_hdll
     - inv_8
     - 1
     - 130
     - 14
     - 22.5
     - 9.4
     - 7.3
   * - sky130_fd_sc_hdll
     - mux2i_1
     - 6
     - 780
     - 79
     - 126.4
     - 10.0
     - 179.2
   * - sky130_fd_sc_hdll
     - nand2_1
     - 2
     - 260
     - 27
     - 56.1
     - 9.9
     - 29.6
   * - sky130_fd_sc_hdll
     - nand3_1
     - 3
     - 390
     - 40
     - 81.8
     - 8.9
     - 58.6
   * - sky130_fd_sc_hdll
     - nor2_1
     - 2
     - 260
     - 27
     - 55.1
     - 10.2
     - 29.3
   * - sky130_fd_sc_hdll
     - o21ai_4
     - 5
     - 650
     - 65
     - 72.4
     - 9.5
     - 69.9
   * - sky130_fd_sc_hdll
     - xor2_1
     - 4
     - 520
     - 53
     - 91.4
     - 11.2
     - 124.1
   * - sky130_fd_sc_hd
     - all
     - 31
     - 4030
     - 414
     - 875.3
     - 119.2
     - 1298.9
   * - sky130_fd_sc_hdll
     - all
     - 31
     - 4030
     - 414
     - 684.6
     - 109.3
     - 605.5

An earlier run of the same bench at commit 6670e61 (``taskset -c 6,7``) took 19 min 22 s and gave the same values. hd cells cost more than their hdll twins where hd draws a wide device as parallel fingers and hdll as one device with ``m`` (o21ai_4 has 24 device lines in hd against 6, inv_8 16 against 2).

hd o21ai_4 at ss_n40C_1v44 took 1,276 s of grid and 18.9 s of deck load for 650 point-edges in 65 transients, against 346.7 s at tt_025C_1v80, with every arc within the unseen-point bound (worst 0.484). That run (``accord grid --build build/ss --corner ss_n40C_1v44 --library hd --cells o21ai_4 --jobs 1`` at commit 6670e61, with three other runs on four cores) read reference data of hd inv_1 and o21ai_4 at ss_n40C_1v44 measured for it by ``accord run`` at commit 8b75819, which is not committed. At 3.7 times the tt cost, all 22 cells at ss_n40C_1v44 would take about 67 min on two cores, against the 25 min budget, so the slow corner misses it (row ``accord:figure:grid-cost-ss`` of ``signoff/pending``).

The committed models were made again at commit 4872afc, with the spline in the cube root of the load and each ramp moved to end on a whole step, by ``accord grid --build build/grid --corner tt_025C_1v80 --jobs 6`` on a clean clone, with other runs sharing the 8 cores. It took 5 min 32 s, with the same 414 transients a library as the run above and 2.4 % (hd) and 1.4 % (hdll) more simulated time, because the new unseen points differ. The grid seconds that its model files and ``runs/grid-tt.md`` record were measured under that load (hd inv_1 47.5 s against 10.8 s above), so the table above stays the bench's cost on two cores. inv_1 took 31.9 s (hd) and 23.3 s (hdll) of grid at ss_n40C_1v44 and 7.6 s and 6.9 s at ff_100C_1v95 in runs of two workers at the same commit. At ss_n40C_1v44 and commit 8540d06, with three workers, hd nand3_1 took 105.6 s, hdll nand3_1 79.5 s and hd xor2_1 195.4 s of grid, 1.1 to 1.4 times their tt cost above, against 3.7 times for hd o21ai_4.

``runs/grid_decks.py`` timed ten training points of hd o21ai_4 A1 (the three largest slews into the three smallest loads of each edge, so that every run is long) at tt_025C_1v80 and commit 22be15e. As one transient of the cell deck they took 13.1 s of deck load and 11.8 s of simulation. As ten decks of one cell instance each, each in a fresh process that loads the device models again, as a characteriser that writes one deck per point does, they took 119.7 s, 4.8 times as long, and gave the same delays and slews within 0.0001 ps. Loading the models takes 9 to 10 s of each such deck.

Against the architecture
------------------------

.. list-table::
   :header-rows: 1

   * - item
     - budget
     - measured
   * - ``.ci/run`` on 2 cores, with ``signoff`` and fault rebuilds
     - 45 min
     - 16 min 46 s (clean clone of 7768e39, ``taskset -c 0,1``, empty HOME, with the timed paths and the histograms, ``make test`` 962 s), 17 min 47 s (85e5a85), 16 min 28 s (clean clone of 09efc09, with the Liberty of the sample and seven ``signoff`` configurations), 24 min 33 s (clean clone of 96b9a68, with the grid of the CI sample in 184 s and pytest in 672 s), 18 min 24 s before the grid (5aadc79, with the pincap bench and the playback), 19 min 48 s (687a829), 17 min 44 s before the array frequency bench (6f4551d)
   * - every cell of the specification, both libraries, one corner, 8 cores
     - 40 min
     - 14 min 42 s for the 18 cells at tt_025C_1v80 on five workers (commit d5bbe04), 4 min 47 s on eight before the array frequency bench (commit 7e72697)
   * - hd o21ai_4 on one core, a quarter of its 2025 s
     - 506 s
     - 876 s with the array frequency bench (commit d5bbe04, about one core per worker), past the budget and listed in ``signoff/pending``; 358 s (commit 7e72697) and 332 s (commit fdbc908) before it
   * - ``make playback`` on 2 cores, every chain recomputed and one chain of each library simulated
     - 2 min
     - 16.8 s (commit 19df7c0)
   * - the grid bench, every written cell, both libraries, one corner, 2 cores
     - 25 min
     - 18 min 17 s at tt_025C_1v80 for the 22 cells (commit 22be15e, ``taskset -c 4,5``); at ss_n40C_1v44 hd o21ai_4 alone took 3.7 times its tt cost and nand3_1 and hd xor2_1 1.1 to 1.4 times, so 22 to 67 min is expected there, listed in ``signoff/pending``
   * - worker memory
     - 2 GB
     - 332 MB (hd o21ai_4 at commit 7e72697), 531 MB with the 20-instance deck (commit 6d705d9)
