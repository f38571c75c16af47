# Unseen points at tt_025C_1v80

Each committed model file of `libs/models/` was read again, its surfaces refitted, its table refined and its 16 unseen points per arc looked up bilinearly in that table, for both output edges. The error of each lookup is taken against the point's direct grid run, and the gate allows 5 % or 2 ps, whichever is larger. Worst is the greatest ratio of an error to that bound, with the error in % of the direct value, and median is the median of the absolute errors in %. Grid seconds count the cell's worker after its deck was loaded, on one ngspice thread.

This page was written by `accord grid-report --corner tt_025C_1v80 --output runs/grid-tt.md`. The models were made by:

- `accord run --build build/reference --corner tt_025C_1v80 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 nor2_1 buf_2 --jobs 2` at commit 41fa2b2ce012

## sky130_fd_sc_hd

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 5 | 15 to 21 | 12 to 22 | 0.705 (-37.36 %) | 0.23 % | 0.435 (-2.19 %) | 0.29 % | 5 of 5 | 30.2 | 73 |
| buf_1 | 1 | 14 to 14 | 14 to 14 | 0.158 (-0.79 %) | 0.18 % | 0.193 (+0.96 %) | 0.11 % | 1 of 1 | 2.4 | 20 |
| buf_2 | 1 | 12 to 12 | 12 to 12 | 0.263 (-1.32 %) | 0.48 % | 0.171 (-0.85 %) | 0.40 % | 1 of 1 | 4.2 | 21 |
| inv_1 | 1 | 19 to 19 | 23 to 23 | 0.241 (-1.20 %) | 0.54 % | 0.222 (+1.11 %) | 0.45 % | 1 of 1 | 1.9 | 20 |
| inv_8 | 1 | 20 to 20 | 24 to 24 | 0.706 (-8.34 %) | 0.37 % | 0.296 (+2.00 %) | 0.24 % | 1 of 1 | 8.0 | 20 |
| mux2i_1 | 6 | 10 to 20 | 7 to 17 | 0.573 (-2.86 %) | 0.27 % | 0.268 (-1.34 %) | 0.19 % | 6 of 6 | 29.4 | 85 |
| nand2_1 | 2 | 19 to 20 | 20 to 22 | 0.342 (-1.71 %) | 0.35 % | 0.277 (+1.38 %) | 0.18 % | 2 of 2 | 5.7 | 33 |
| nand3_1 | 3 | 18 to 20 | 15 to 19 | 0.298 (-1.49 %) | 0.24 % | 0.195 (+0.98 %) | 0.28 % | 3 of 3 | 9.2 | 45 |
| nor2_1 | 2 | 20 to 20 | 15 to 21 | 0.748 (-4.12 %) | 0.21 % | 0.275 (+1.57 %) | 0.27 % | 2 of 2 | 5.6 | 34 |
| o21ai_4 | 5 | 16 to 20 | 13 to 20 | 0.654 (-4.32 %) | 0.39 % | 0.286 (+1.43 %) | 0.34 % | 5 of 5 | 53.4 | 71 |
| xor2_1 | 4 | 11 to 17 | 8 to 13 | 0.333 (-1.66 %) | 0.20 % | 0.231 (-1.16 %) | 0.18 % | 4 of 4 | 21.5 | 57 |
| all | 31 |  |  | 0.748 (-4.12 %) | 0.27 % | 0.435 (-2.19 %) | 0.24 % | 31 of 31 | 171.5 | 479 |

## sky130_fd_sc_hdll

| cell | arcs | slews | loads | delay worst | delay median | slew worst | slew median | within gate | grid s | transients |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 5 | 13 to 21 | 12 to 18 | 0.353 (-1.77 %) | 0.24 % | 0.520 (+2.90 %) | 0.29 % | 5 of 5 | 21.7 | 72 |
| buf_1 | 1 | 12 to 12 | 10 to 10 | 0.242 (-1.21 %) | 0.38 % | 0.253 (-1.27 %) | 0.20 % | 1 of 1 | 2.8 | 21 |
| buf_2 | 1 | 11 to 11 | 12 to 12 | 0.194 (-0.97 %) | 0.38 % | 0.254 (-1.64 %) | 0.25 % | 1 of 1 | 3.4 | 20 |
| inv_1 | 1 | 18 to 18 | 21 to 21 | 0.452 (-2.43 %) | 0.42 % | 0.214 (-1.07 %) | 0.20 % | 1 of 1 | 1.9 | 19 |
| inv_8 | 1 | 17 to 17 | 23 to 23 | 0.301 (-9.06 %) | 0.46 % | 0.287 (-1.44 %) | 0.36 % | 1 of 1 | 2.2 | 20 |
| mux2i_1 | 6 | 10 to 17 | 7 to 16 | 0.212 (-1.06 %) | 0.24 % | 0.250 (+1.25 %) | 0.27 % | 6 of 6 | 33.6 | 84 |
| nand2_1 | 2 | 17 to 18 | 17 to 18 | 0.193 (-0.97 %) | 0.39 % | 0.310 (+2.34 %) | 0.50 % | 2 of 2 | 5.7 | 33 |
| nand3_1 | 3 | 15 to 18 | 16 to 17 | 0.194 (-0.97 %) | 0.25 % | 0.278 (+1.72 %) | 0.44 % | 3 of 3 | 9.2 | 47 |
| nor2_1 | 2 | 17 to 19 | 15 to 18 | 0.240 (-1.20 %) | 0.09 % | 0.251 (+1.26 %) | 0.23 % | 2 of 2 | 7.1 | 32 |
| o21ai_4 | 5 | 13 to 20 | 12 to 19 | 0.254 (-1.27 %) | 0.29 % | 0.445 (+2.48 %) | 0.43 % | 5 of 5 | 22.8 | 72 |
| xor2_1 | 4 | 10 to 15 | 7 to 12 | 0.217 (-1.09 %) | 0.26 % | 0.370 (+2.46 %) | 0.19 % | 4 of 4 | 21.7 | 59 |
| all | 31 |  |  | 0.452 (-2.43 %) | 0.27 % | 0.520 (+2.90 %) | 0.31 % | 31 of 31 | 132.1 | 479 |
