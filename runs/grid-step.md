# Step rule of the grid bench

The grid bench runs each point-edge at a largest step taken from a ladder of 0.25 ps times a power of two. A point takes the largest rung that fits 200 times into its expected run, which is 20 ps, the input ramp and twice the delay plus slew that the kit's own Liberty gives for the point (bilinear in the shipped index). Integration is trapezoidal at reltol 1e-6. Only points of one rung share a transient, in the order of their expected runs, every ramp ends on a whole step of the rung, and every transient stops at a whole number of its steps and never before 200 of them. The build's own lines set only the stop time, so a change in them moves no point to another rung or batch.

## Convergence and repeatability

`runs/grid_step.py` ran every training point-edge of hd inv_1, hd o21ai_4 and hd buf_1 (A, a two-stage arc) at the three corners four times:

| run | step | reltol | batches |
|---|---|---|---|
| 0.25 ps | fixed 0.25 ps | 1e-4 | one arc at a time, in the order of their runs |
| 1 ps | fixed 1 ps, the committed bench | 1e-4 | the whole cell, in the order of their runs |
| rule | the ladder | 1e-6 | the whole cell, as the bench forms them |
| recomposed | the ladder | 1e-6 | the points shuffled with seed 24 and run as three separate thirds |

Every delay and slew of the rule must lie within a tenth of the unseen-point bound (0.5 % or 0.2 ps) of the 0.25 ps value, and the recomposed run must repeat the rule run within the committed-model tolerance (0.1 % or 0.05 ps on delay, 0.5 % or 0.1 ps on slew). Each ratio below is the worst difference over its bound, so a ratio above 1 fails. The recomposed column is the worst of delay and slew of the recomposed run against the 0.25 ps run. The seconds are the wall time of the grid alone, on one ngspice thread, with five runs at a time on five cores.

| cell | corner | point-edges | delay | slew | recomposed | repeat delay | repeat slew | steps (ps) | transients | rule (s) | 1 ps (s) | speed-up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd inv_1 | tt_025C_1v80 | 98 | 0.039 | 0.142 | 0.133 | 0.083 | 0.086 | 0.25 to 32 | 14 | 2.4 | 4.6 | 1.9 |
| hd inv_1 | ss_n40C_1v44 | 98 | 0.124 | 0.163 | 0.234 | 0.107 | 0.132 | 0.5 to 128 | 15 | 2.1 | 8.1 | 3.9 |
| hd inv_1 | ff_100C_1v95 | 98 | 0.041 | 0.074 | 0.076 | 0.068 | 0.036 | 0.25 to 32 | 15 | 2.6 | 3.6 | 1.4 |
| hd o21ai_4 | tt_025C_1v80 | 490 | 0.363 | 0.136 | 0.270 | 0.371 | 0.162 | 0.5 to 32 | 52 | 53.3 | 108.0 | 2.0 |
| hd o21ai_4 | ss_n40C_1v44 | 490 | 0.140 | 0.435 | 0.400 | 0.286 | 0.181 | 0.5 to 128 | 53 | 64.6 | 261.3 | 4.0 |
| hd o21ai_4 | ff_100C_1v95 | 490 | 0.178 | 0.160 | 0.178 | 0.211 | 0.078 | 0.25 to 32 | 51 | 66.8 | 111.4 | 1.7 |
| hd buf_1 | tt_025C_1v80 | 98 | 0.064 | 0.640 | 0.525 | 0.126 | 0.168 | 0.5 to 32 | 14 | 3.1 | 6.0 | 2.0 |
| hd buf_1 | ss_n40C_1v44 | 98 | 0.122 | 0.760 | 0.842 | 0.348 | 0.149 | 2 to 128 | 13 | 3.4 | 12.6 | 3.8 |
| hd buf_1 | ff_100C_1v95 | 98 | 0.115 | 0.407 | 0.395 | 0.225 | 0.063 | 0.5 to 32 | 14 | 3.5 | 6.3 | 1.8 |

Every point passes. The worst value of the rule is the buf_1 rise slew at 1775 ps and 0.5 fF at ss_n40C_1v44, 0.184 ps above the 0.25 ps run (0.760), and the worst of the recomposed run is the same edge at 5 ns, 0.350 ps above it (0.842). The worst repeat is the o21ai_4 A2 (with !A1&B1) fall delay at 1.5 ns and 0.5 fF at tt_025C_1v80, which moved by 0.019 ps (0.371).

## Other rules

Two other rules were run on the same points against the same 0.25 ps runs.

| rule | worst against 0.25 ps | worst repeat | time of o21ai_4 against the rule |
|---|---|---|---|
| 400 steps to the run, reltol 1e-6 | 0.612 (buf_1 rise slew at 1775 ps, ss_n40C_1v44) | 0.165 | 1.5 to 1.6 times |
| 200 steps to the run, reltol 1e-7 | 1.139 (o21ai_4 A1 fall delay at 79.4 ps and 10.1 fF, ss_n40C_1v44) | 5.926 | 1.2 to 1.4 times |

At reltol 1e-7 some transients put o21ai_4 delays up to 0.74 ps early, and the same points in other batches did not (A2 with !A1&B1, fall at 630 ps and 27.5 fF at ss_n40C_1v44, is 349.49 ps at 0.25 ps, 349.48 ps in one composition and 348.75 ps in the other), so that rule fails both tests. It brought the buf_1 slews to 0.188, where twice the steps brought them only to 0.612, so most of the remaining error of the rule comes from the step control in the edges rather than from the largest step.

## Runs

The study ran as `taskset -c 2-6 python runs/grid_step.py study --reference /tmp/step-root --out FOLDER --jobs 5` and the table as `python runs/grid_step.py table --out FOLDER`, on an uncommitted tree at commit 2d867d5 that held the ladder of `accord/grid_bench.py`, the training points of `accord/grid.py` and this `runs/grid_step.py`. The 0.25 ps runs came from an earlier invocation of the same study on the same bench. The other rules ran with `--run-steps 400` and `--reltol 1e-7` and `--modes ladder recomposed`.

The reference data that sets the run lengths was the committed table at tt_025C_1v80 and, at the other corners, data of inv_1, o21ai_4 and buf_1 made for this study by `accord run --build /tmp/step-ref --corner CORNER --library sky130_fd_sc_hd --cells inv_1 o21ai_4 buf_1` and `accord publish --build /tmp/step-ref --corner CORNER --library sky130_fd_sc_hd --root /tmp/step-root` at commit 2d867d5, which is not committed.

With reltol 1e-4 at a fixed 1 ps, ngspice aborted with a time step too small at the stop time of one transient of o21ai_4 at ss_n40C_1v44 (13.555 ns) and, with half a step added to every stop, of inv_1 there. The 1 ps runs of the table therefore end a quarter step past a whole step, which moves no value before the stop. No run of any of the three rules aborted (72 whole-cell runs).
