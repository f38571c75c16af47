# Unseen points at tt_025C_1v80

Each committed model file of `libs/models/` was read again, its surfaces refitted, its table refined and its 16 unseen points per arc looked up bilinearly in that table, for both output edges. The error of each lookup is taken against the point's direct grid run, and the gate allows 5 % or 2 ps, whichever is larger. Worst is the greatest ratio of an error to that bound, with the error in % of the direct value, and median is the median of the absolute errors in %. Grid seconds count the cell's worker after its deck was loaded, on one ngspice thread.

This page was written by `accord grid-report --corner tt_025C_1v80 --output runs/grid-tt.md`. The models were made by:

- `accord grid --build build/grid --corner tt_025C_1v80 --jobs 6` at commit 4872afce27c0

## sky130_fd_sc_hd

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 5 | 15 to 21 | 12 to 22 | 0.707 (-37.43 %) | 0.23 % | 0.434 (-2.18 %) | 0.28 % | 5 of 5 | 112.2 | 65 |
| buf_1 | 1 | 14 to 14 | 14 to 14 | 0.159 (-0.79 %) | 0.18 % | 0.196 (+0.98 %) | 0.10 % | 1 of 1 | 13.0 | 15 |
| buf_2 | 1 | 12 to 12 | 13 to 13 | 0.224 (-1.12 %) | 0.50 % | 0.169 (-0.97 %) | 0.38 % | 1 of 1 | 12.7 | 15 |
| inv_1 | 1 | 19 to 19 | 23 to 23 | 0.241 (-1.20 %) | 0.54 % | 0.222 (+1.11 %) | 0.47 % | 1 of 1 | 47.5 | 14 |
| inv_8 | 1 | 20 to 20 | 24 to 24 | 0.705 (-8.33 %) | 0.37 % | 0.297 (+2.01 %) | 0.25 % | 1 of 1 | 38.9 | 14 |
| mux2i_1 | 6 | 10 to 20 | 7 to 17 | 0.580 (-2.90 %) | 0.27 % | 0.266 (-1.33 %) | 0.18 % | 6 of 6 | 125.3 | 79 |
| nand2_1 | 2 | 19 to 20 | 20 to 22 | 0.342 (-1.71 %) | 0.35 % | 0.277 (+1.39 %) | 0.19 % | 2 of 2 | 73.4 | 27 |
| nand3_1 | 3 | 18 to 20 | 15 to 19 | 0.297 (-1.48 %) | 0.24 % | 0.196 (+0.98 %) | 0.30 % | 3 of 3 | 131.5 | 40 |
| nor2_1 | 2 | 20 to 20 | 15 to 21 | 0.750 (-4.14 %) | 0.21 % | 0.274 (+1.57 %) | 0.27 % | 2 of 2 | 75.4 | 27 |
| o21ai_4 | 5 | 16 to 20 | 13 to 20 | 0.653 (-4.31 %) | 0.39 % | 0.286 (+1.43 %) | 0.34 % | 5 of 5 | 309.3 | 65 |
| xor2_1 | 4 | 11 to 17 | 8 to 13 | 0.334 (-1.67 %) | 0.20 % | 0.227 (+1.14 %) | 0.20 % | 4 of 4 | 58.5 | 53 |
| all | 31 |  |  | 0.750 (-4.14 %) | 0.27 % | 0.434 (-2.18 %) | 0.25 % | 31 of 31 | 997.7 | 414 |

## sky130_fd_sc_hdll

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 5 | 13 to 21 | 12 to 18 | 0.355 (-1.77 %) | 0.24 % | 0.515 (+2.87 %) | 0.29 % | 5 of 5 | 73.4 | 65 |
| buf_1 | 1 | 12 to 12 | 10 to 10 | 0.241 (-1.21 %) | 0.38 % | 0.250 (-1.25 %) | 0.22 % | 1 of 1 | 11.3 | 15 |
| buf_2 | 1 | 11 to 11 | 11 to 11 | 0.194 (-0.97 %) | 0.16 % | 0.251 (-1.62 %) | 0.24 % | 1 of 1 | 8.1 | 15 |
| inv_1 | 1 | 18 to 18 | 21 to 21 | 0.452 (-2.43 %) | 0.41 % | 0.214 (-1.07 %) | 0.24 % | 1 of 1 | 43.6 | 14 |
| inv_8 | 1 | 17 to 17 | 23 to 23 | 0.298 (-8.97 %) | 0.46 % | 0.292 (-1.46 %) | 0.36 % | 1 of 1 | 5.6 | 14 |
| mux2i_1 | 6 | 10 to 17 | 7 to 16 | 0.211 (-1.06 %) | 0.25 % | 0.251 (+1.25 %) | 0.27 % | 6 of 6 | 109.0 | 79 |
| nand2_1 | 2 | 17 to 18 | 17 to 18 | 0.194 (-0.97 %) | 0.39 % | 0.309 (+2.33 %) | 0.50 % | 2 of 2 | 68.6 | 27 |
| nand3_1 | 3 | 15 to 18 | 16 to 17 | 0.194 (-0.97 %) | 0.25 % | 0.277 (+1.72 %) | 0.43 % | 3 of 3 | 85.0 | 40 |
| nor2_1 | 2 | 17 to 19 | 15 to 18 | 0.240 (-1.20 %) | 0.09 % | 0.252 (+1.26 %) | 0.23 % | 2 of 2 | 59.6 | 27 |
| o21ai_4 | 5 | 13 to 20 | 12 to 19 | 0.255 (-1.28 %) | 0.29 % | 0.445 (+2.48 %) | 0.43 % | 5 of 5 | 65.4 | 65 |
| xor2_1 | 4 | 10 to 15 | 7 to 12 | 0.216 (-1.08 %) | 0.30 % | 0.369 (+2.46 %) | 0.20 % | 4 of 4 | 49.4 | 53 |
| all | 31 |  |  | 0.452 (-2.43 %) | 0.27 % | 0.515 (+2.87 %) | 0.32 % | 31 of 31 | 579.0 | 414 |
