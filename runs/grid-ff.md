# Unseen points at ff_100C_1v95

Each committed model file of `libs/models/` was read again, its surfaces refitted, its table refined and its 16 unseen points per arc looked up bilinearly in that table, for both output edges. The error of each lookup is taken against the point's direct grid run, and the gate allows 5 % or 2 ps, whichever is larger. Worst is the greatest ratio of an error to that bound, with the error in % of the direct value, and median is the median of the absolute errors in %. Grid seconds count the cell's worker after its deck was loaded, on one ngspice thread.

This page was written by `accord grid-report --corner ff_100C_1v95 --output runs/grid-ff.md`. The models were made by:

- `accord run --corner ff_100C_1v95 --cells inv_1 --jobs 2` at commit 41fa2b2ce012

## sky130_fd_sc_hd

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 18 to 18 | 23 to 23 | 0.481 (+6.67 %) | 0.48 % | 0.284 (+1.42 %) | 0.39 % | 1 of 1 | 2.5 | 22 |
| all | 1 |  |  | 0.481 (+6.67 %) | 0.48 % | 0.284 (+1.42 %) | 0.39 % | 1 of 1 | 2.5 | 22 |

## sky130_fd_sc_hdll

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 19 to 19 | 22 to 22 | 0.220 (-1.10 %) | 0.55 % | 0.411 (-2.07 %) | 0.39 % | 1 of 1 | 2.5 | 22 |
| all | 1 |  |  | 0.220 (-1.10 %) | 0.55 % | 0.411 (-2.07 %) | 0.39 % | 1 of 1 | 2.5 | 22 |
