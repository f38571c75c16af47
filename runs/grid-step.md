# Step convergence of the grid bench

`runs/grid_step.py` ran every training point of every arc of hd inv_1 and hd o21ai_4 at each corner with the grid bench at a largest step of 1 ps and again at 0.5 ps, both with trapezoidal integration. Halving the step may move no delay by more than 0.1 % or 0.05 ps and no slew by more than 0.5 % or 0.1 ps. The ratio is the worst change over that bound, and the change shown is the 1 ps value minus the 0.5 ps value. Each run was `python runs/grid_step.py --library hd --cell CELL --corner CORNER --reference ROOT` at commit 6670e61c5d3a, whose grid bench differs from the committed one only in what it reports of its cost. ROOT held the committed reference data at tt_025C_1v80 and, at the other corners, reference data of inv_1 and o21ai_4 measured for these runs by `accord run --corner CORNER --library hd --cells inv_1 o21ai_4` at commit 8b75819, which is not committed and sets only the run lengths. The seconds are wall time on one ngspice thread while other runs shared the 8 cores.

| cell | corner | point-edges | step (ps) | delay ratio | worst delay change | slew ratio | worst slew change | 1 ps (s) | 0.5 ps (s) |
|---|---|---|---|---|---|---|---|---|---|
| hd inv_1 | tt_025C_1v80 | 98 | 1 | 0.13 | -0.0065 ps (-0.016 %) on A:- rise at 10 ps and 3.565 fF | 0.24 | +0.0241 ps (+0.134 %) on A:- rise at 53.13 ps and 0.5 fF | 8.4 | 13.8 |
| hd o21ai_4 | tt_025C_1v80 | 490 | 1 | 0.14 | -0.0090 ps (-0.014 %) on A1:!A2&B1 rise at 10 ps and 0.5 fF | 0.13 | -0.0126 ps (-0.071 %) on B1:A1&!A2 rise at 10 ps and 0.5 fF | 342.4 | 567.7 |
| hd inv_1 | ss_n40C_1v44 | 98 | 1 | 0.42 | -0.0208 ps (-0.047 %) on A:- rise at 10 ps and 0.5 fF | 0.10 | +0.0097 ps (+0.127 %) on A:- fall at 28.17 ps and 0.5 fF | 19.2 | 43.3 |
| hd o21ai_4 | ss_n40C_1v44 | 490 | 1 | 0.40 | -0.0198 ps (-0.047 %) on B1:A1&A2 rise at 10 ps and 0.5 fF | 0.12 | +0.0128 ps (+0.059 %) on B1:A1&A2 fall at 79.37 ps and 3.711 fF | 936.0 | 1737.2 |
| hd inv_1 | ff_100C_1v95 | 98 | 1 | 0.10 | -0.0048 ps (-0.012 %) on A:- fall at 10 ps and 11.16 fF | 0.13 | +0.0135 ps (+0.192 %) on A:- fall at 23.05 ps and 0.5 fF | 11.3 | 18.7 |
| hd o21ai_4 | ff_100C_1v95 | 490 | 1 | 0.09 | +0.0046 ps (+0.024 %) on A2:!A1&B1 fall at 23.05 ps and 0.5 fF | 0.11 | +0.0113 ps (+0.095 %) on B1:A1&A2 fall at 53.13 ps and 0.5 fF | 460.7 | 729.9 |
