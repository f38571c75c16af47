Budgets
=======

The cost of characterisation is set by the cell deck. Every analysis simulates all 20 instances, so a bench costs about the same whether it uses one instance or twenty, and the large cells dominate. Each figure below names the run that measured it. All runs were made on the 8-core machine of this project, with one ngspice thread per worker.

Bench costs
-----------

Seconds of wall time per bench for one worker, and the worker's peak resident memory. The ring column adds up all arcs at fanouts 1 to 4, and the stage column all arcs.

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
     - 9.9
     - 0.6
     - 0.0
     - 0.5
     - 16.2
     - 1.5
     - 28.7
     - 160
   * - hdll inv_1
     - 1
     - 9.8
     - 0.5
     - 0.0
     - 0.5
     - 13.8
     - 2.3
     - 26.9
     - 164
   * - hd nand3_1
     - 3
     - 10.7
     - 1.6
     - 0.1
     - 1.8
     - 138.0
     - 18.1
     - 170.3
     - 217
   * - hdll nand3_1
     - 3
     - 13.2
     - 2.7
     - 0.2
     - 2.7
     - 150.1
     - 18.5
     - 187.4
     - 222
   * - hd o21ai_4
     - 5
     - 17.1
     - 13.0
     - 1.3
     - 14.0
     - 1792.8
     - 186.8
     - 2025.0
     - 531

The inv_1 and nand3_1 rows come from ``make run JOBS=4`` at commit 64f665d, four workers on four cores, whose figures are in ``runs/first-cells.md``. The o21ai_4 row comes from ``accord run --library sky130_fd_sc_hd --cells o21ai_4 --jobs 1`` at commit 6d705d9, on one core of its own. In that run every fanout-1 ring needed a second run, because the first period estimate assumes a 4 fF stage load and the o21ai_4 stage carries several times more. The rings take 89 % of the cell's time.

The load column includes parsing the combined models and the 20 instances. It took 9.8 s to 17.1 s, against the 6.3 s that the architecture measured for the models alone.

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

In the 2-core run pytest took 30 s, and ``signoff`` spent 120 s on the hd benches, 138 s on the hdll benches and 42 s on the two faults. The rest of ``make test`` is the characterisation of the four cells, and the remaining minute of ``.ci/run`` installs the virtual environment.

Against the architecture
------------------------

.. list-table::
   :header-rows: 1

   * - item
     - budget
     - measured
   * - ``.ci/run`` on 2 cores, with ``signoff`` and fault rebuilds
     - 45 min
     - 11 min 1 s
   * - every cell of the specification, both libraries, one corner, 8 cores
     - 40 min
     - not measured until every cell is built; hd o21ai_4 alone takes 33.8 min on one core
   * - worker memory
     - 2 GB
     - 531 MB (hd o21ai_4)

The architecture expected about 30 min for hd o21ai_4 on one core. A full corner on 8 cores therefore takes at least the 33.8 min of hd o21ai_4, and the 40 min budget leaves room only if the largest cells start first.
