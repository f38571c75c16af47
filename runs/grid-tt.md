# Unseen points at tt_025C_1v80

Each committed model file of `libs/models/` was read again, its surfaces refitted, its table refined and its 16 unseen points per arc looked up bilinearly in that table, for both output edges. The error of each lookup is taken against the point's direct grid run, and the gate allows 5 % or 2 ps, whichever is larger. Worst is the greatest ratio of an error to that bound, with the error in % of the direct value, and median is the median of the absolute errors in %. Grid seconds count the cell's worker after its deck was loaded, on one ngspice thread.

This page was written by `accord grid-report --output runs/grid-tt.md`. The models were made by:

- `accord grid --build build/grid --corner tt_025C_1v80 --jobs 2` at commit 22be15e1d5fd

## sky130_fd_sc_hd

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 5 | 15 to 21 | 12 to 21 | 0.785 (-23.94 %) | 0.30 % | 0.385 (+1.93 %) | 0.24 % | 5 of 5 | 231.4 | 65 |
| buf_1 | 1 | 14 to 14 | 13 to 13 | 0.179 (-0.89 %) | 0.14 % | 0.196 (+0.98 %) | 0.09 % | 1 of 1 | 14.4 | 15 |
| buf_2 | 1 | 11 to 11 | 12 to 12 | 0.252 (-1.26 %) | 0.52 % | 0.154 (-0.77 %) | 0.22 % | 1 of 1 | 20.9 | 15 |
| inv_1 | 1 | 19 to 19 | 22 to 22 | 0.484 (-2.42 %) | 0.51 % | 0.216 (-1.12 %) | 0.41 % | 1 of 1 | 10.8 | 14 |
| inv_8 | 1 | 20 to 20 | 24 to 24 | 0.951 (+4.76 %) | 0.47 % | 0.486 (+2.43 %) | 0.39 % | 1 of 1 | 66.9 | 14 |
| mux2i_1 | 6 | 10 to 20 | 7 to 16 | 0.580 (-2.90 %) | 0.21 % | 0.256 (+1.29 %) | 0.18 % | 6 of 6 | 273.0 | 79 |
| nand2_1 | 2 | 18 to 19 | 20 to 21 | 0.758 (-6.65 %) | 0.50 % | 0.231 (-1.31 %) | 0.31 % | 2 of 2 | 37.6 | 27 |
| nand3_1 | 3 | 18 to 22 | 15 to 19 | 0.360 (-1.92 %) | 0.34 % | 0.207 (-1.03 %) | 0.29 % | 3 of 3 | 87.0 | 40 |
| nor2_1 | 2 | 21 to 22 | 17 to 21 | 0.567 (-4.81 %) | 0.29 % | 0.520 (-2.60 %) | 0.32 % | 2 of 2 | 31.1 | 27 |
| o21ai_4 | 5 | 16 to 20 | 14 to 20 | 0.673 (-4.44 %) | 0.43 % | 0.288 (+1.44 %) | 0.33 % | 5 of 5 | 346.7 | 65 |
| xor2_1 | 4 | 11 to 17 | 8 to 13 | 0.353 (-1.76 %) | 0.30 % | 0.227 (+1.14 %) | 0.22 % | 4 of 4 | 179.1 | 53 |
| all | 31 |  |  | 0.951 (+4.76 %) | 0.35 % | 0.520 (-2.60 %) | 0.24 % | 31 of 31 | 1298.9 | 414 |

## sky130_fd_sc_hdll

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 5 | 13 to 22 | 12 to 19 | 0.356 (-1.78 %) | 0.24 % | 0.549 (+3.06 %) | 0.33 % | 5 of 5 | 71.9 | 65 |
| buf_1 | 1 | 11 to 11 | 10 to 10 | 0.246 (-1.23 %) | 0.38 % | 0.215 (+1.07 %) | 0.22 % | 1 of 1 | 12.6 | 15 |
| buf_2 | 1 | 11 to 11 | 13 to 13 | 0.208 (-1.04 %) | 0.49 % | 0.251 (-1.62 %) | 0.17 % | 1 of 1 | 14.8 | 15 |
| inv_1 | 1 | 20 to 20 | 22 to 22 | 0.495 (-2.66 %) | 0.37 % | 0.225 (-1.66 %) | 0.30 % | 1 of 1 | 8.2 | 14 |
| inv_8 | 1 | 18 to 18 | 24 to 24 | 0.583 (+2.91 %) | 0.89 % | 0.502 (-2.51 %) | 0.42 % | 1 of 1 | 7.3 | 14 |
| mux2i_1 | 6 | 10 to 17 | 7 to 16 | 0.206 (-1.03 %) | 0.29 % | 0.287 (+1.44 %) | 0.28 % | 6 of 6 | 179.2 | 79 |
| nand2_1 | 2 | 19 to 19 | 18 to 19 | 0.215 (-1.08 %) | 0.34 % | 0.309 (+2.33 %) | 0.40 % | 2 of 2 | 29.6 | 27 |
| nand3_1 | 3 | 15 to 18 | 16 to 18 | 0.194 (-0.97 %) | 0.24 % | 0.277 (+1.39 %) | 0.42 % | 3 of 3 | 58.6 | 40 |
| nor2_1 | 2 | 19 to 20 | 17 to 19 | 0.263 (-1.31 %) | 0.21 % | 0.214 (+2.99 %) | 0.23 % | 2 of 2 | 29.3 | 27 |
| o21ai_4 | 5 | 13 to 20 | 12 to 18 | 0.263 (-1.32 %) | 0.36 % | 0.446 (+2.49 %) | 0.39 % | 5 of 5 | 69.9 | 65 |
| xor2_1 | 4 | 10 to 15 | 7 to 12 | 0.216 (-1.08 %) | 0.31 % | 0.369 (+2.46 %) | 0.19 % | 4 of 4 | 124.1 | 53 |
| all | 31 |  |  | 0.583 (+2.91 %) | 0.33 % | 0.549 (+3.06 %) | 0.32 % | 31 of 31 | 605.5 | 414 |
