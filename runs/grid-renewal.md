# Grid step renewal

Written by `python runs/model_change.py build/reference tt_025C_1v80 ...` for the models of `taskset -c 0,1 accord run --build build/reference --corner tt_025C_1v80 --cells inv_1 nand3_1 a21oi_2 o21ai_4 inv_8 nand2_1 xor2_1 mux2i_1 buf_1 nor2_1 buf_2 --jobs 2 at commit 41fa2b2`, against the committed models of the fixed 1 ps step. A change is given over the committed-model tolerance (0.1 % or 0.05 ps on delay, 0.5 % or 0.1 ps on slew). Unseen values are compared where both models hold the point. The grid seconds are each run's own, on one ngspice thread, under the load of its own run.

| cell | worst training change | worst unseen change | shared unseen points | grid s, 1 ps | grid s, ladder |
|---|---|---|---|---|---|
| hd a21oi_2 | 2.782 | 1.858 | 80 of 80 | 112.2 | 30.2 |
| hd buf_1 | 0.679 | 0.751 | 16 of 16 | 13.0 | 2.4 |
| hd buf_2 | 0.467 | 0.277 | 11 of 16 | 12.7 | 4.2 |
| hd inv_1 | 0.150 | 0.078 | 16 of 16 | 47.5 | 1.9 |
| hd inv_8 | 0.257 | 0.116 | 16 of 16 | 38.9 | 8.0 |
| hd mux2i_1 | 2.451 | 1.872 | 96 of 96 | 125.3 | 29.4 |
| hd nand2_1 | 0.410 | 0.101 | 32 of 32 | 73.4 | 5.7 |
| hd nand3_1 | 0.708 | 0.170 | 48 of 48 | 131.5 | 9.2 |
| hd nor2_1 | 0.153 | 0.235 | 32 of 32 | 75.4 | 5.6 |
| hd o21ai_4 | 1.441 | 0.563 | 79 of 80 | 309.3 | 53.4 |
| hd xor2_1 | 0.406 | 0.331 | 64 of 64 | 58.5 | 21.5 |
| hdll a21oi_2 | 3.266 | 1.344 | 80 of 80 | 73.4 | 21.7 |
| hdll buf_1 | 0.731 | 0.547 | 16 of 16 | 11.3 | 2.8 |
| hdll buf_2 | 0.401 | 0.347 | 14 of 16 | 8.1 | 3.4 |
| hdll inv_1 | 0.195 | 0.160 | 16 of 16 | 43.6 | 1.9 |
| hdll inv_8 | 0.318 | 0.279 | 16 of 16 | 5.6 | 2.2 |
| hdll mux2i_1 | 2.494 | 0.328 | 96 of 96 | 109.0 | 33.6 |
| hdll nand2_1 | 0.242 | 0.238 | 32 of 32 | 68.6 | 5.7 |
| hdll nand3_1 | 0.243 | 0.186 | 48 of 48 | 85.0 | 9.2 |
| hdll nor2_1 | 0.524 | 0.140 | 32 of 32 | 59.6 | 7.1 |
| hdll o21ai_4 | 0.427 | 0.179 | 80 of 80 | 65.4 | 22.8 |
| hdll xor2_1 | 0.479 | 0.367 | 63 of 64 | 49.4 | 21.7 |

The largest training change is 3.266 of the tolerance (hdll a21oi_2 B1:A1&!A2 fall delay at 1500 ps and 0.5 fF, +0.1633 ps), and the largest unseen change 1.872 (hd mux2i_1 A0:A1&!S fall delay at 1478 ps and 1.11 fF, +0.0936 ps). The grid took 304 s over all cells against 1577 s at 1 ps.
