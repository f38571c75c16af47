# Unseen points at ss_n40C_1v44

Each committed model file of `libs/models/` was read again, its surfaces refitted, its table refined and its 16 unseen points per arc looked up bilinearly in that table, for both output edges. The error of each lookup is taken against the point's direct grid run, and the gate allows 5 % or 2 ps, whichever is larger. Worst is the greatest ratio of an error to that bound, with the error in % of the direct value, and median is the median of the absolute errors in %. Grid seconds count the cell's worker after its deck was loaded, on one ngspice thread.

This page was written by `accord grid-report --corner ss_n40C_1v44 --output runs/grid-ss.md`. The models were made by:

- `accord run --corner ss_n40C_1v44 --cells inv_1 --jobs 2` at commit 41fa2b2ce012

## sky130_fd_sc_hd

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 21 to 21 | 18 to 18 | 0.140 (-0.70 %) | 0.17 % | 0.344 (-1.72 %) | 0.30 % | 1 of 1 | 2.8 | 22 |
| all | 1 |  |  | 0.140 (-0.70 %) | 0.17 % | 0.344 (-1.72 %) | 0.30 % | 1 of 1 | 2.8 | 22 |

## sky130_fd_sc_hdll

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 22 to 22 | 20 to 20 | 0.089 (+0.45 %) | 0.11 % | 0.400 (+2.08 %) | 0.35 % | 1 of 1 | 2.7 | 21 |
| all | 1 |  |  | 0.089 (+0.45 %) | 0.11 % | 0.400 (+2.08 %) | 0.35 % | 1 of 1 | 2.7 | 21 |
