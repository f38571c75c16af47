# Liberty sign-off

Each written library was judged by `signoff run` on its configuration in `signoff/`, whole: OpenSTA and Yosys read it, its logic and senses agree with the transistors, and its delays, slews and pin capacitances agree with fresh ngspice runs (arcs). The reference check takes the median of the errors of its delay and slew tables against the kit's own tables of the same corner, which must be at most 25 % on plain netlists.

This page was written by `accord signoff-report --configs hd hdll hd-corners hdll-corners hd-library hdll-library hd-sense` from the saved runs in `build/`. Each run was:

- `signoff run signoff/hd-corners.toml at commit ebb952e68a63`
- `signoff run signoff/hd-library.toml at commit ebb952e68a63`
- `signoff run signoff/hd-sense.toml at commit ebb952e68a63`
- `signoff run signoff/hd.toml at commit ebb952e68a63`
- `signoff run signoff/hdll-corners.toml at commit ebb952e68a63`
- `signoff run signoff/hdll-library.toml at commit ebb952e68a63`
- `signoff run signoff/hdll.toml at commit ebb952e68a63`

| configuration | cells | corners | items passed | verdict |
|---|---|---|---|---|
| `hd` | inv_1, nand3_1, nand2_1, buf_1, xor2_1 | tt_025C_1v80 | logic 5 of 5, liberty 19 of 19, arcs 97 of 97, reference 1 of 1, spec 19 of 19, rebuilt 1 of 1, faults 1 of 1 | SIGNOFF PASS hd |
| `hdll` | inv_1, nand3_1, nand2_1, buf_1 | tt_025C_1v80 | logic 4 of 4, liberty 16 of 16, arcs 63 of 63, reference 1 of 1, spec 10 of 10, rebuilt 1 of 1, faults 2 of 2 | SIGNOFF PASS hdll |
| `hd-corners` | inv_1 | ss_n40C_1v44, ff_100C_1v95 | logic 2 of 2, liberty 14 of 14, arcs 18 of 18, reference 2 of 2, spec 19 of 19, rebuilt 2 of 2 | SIGNOFF PASS hd-corners |
| `hdll-corners` | inv_1 | ss_n40C_1v44, ff_100C_1v95 | logic 2 of 2, liberty 14 of 14, arcs 18 of 18, reference 2 of 2, spec 10 of 10, rebuilt 2 of 2 | SIGNOFF PASS hdll-corners |
| `hd-library` | inv_1, nand3_1, a21oi_2, o21ai_4, inv_8, nand2_1, xor2_1, mux2i_1, buf_1, nor2_1, buf_2 | tt_025C_1v80 | logic 11 of 11, liberty 37 of 37, arcs 270 of 270, reference 1 of 1 | SIGNOFF PASS hd-library |
| `hdll-library` | inv_1, nand3_1, a21oi_2, o21ai_4, inv_8, nand2_1, xor2_1, mux2i_1, buf_1, nor2_1, buf_2 | tt_025C_1v80 | logic 11 of 11, liberty 37 of 37, arcs 270 of 270, reference 1 of 1 | SIGNOFF PASS hdll-library |
| `hd-sense` | a21oi_2 | tt_025C_1v80 | logic 1 of 1, liberty 7 of 7, arcs 43 of 43, reference 1 of 1, faults 1 of 1 | SIGNOFF PASS hd-sense |

## Kit median

| configuration | corner | median error | entries | furthest cell | bound | status |
|---|---|---|---|---|---|---|
| `hd` | tt_025C_1v80 | 7.97 % | 12180 | buf_1 (14.3 %) | 25 % | pass |
| `hdll` | tt_025C_1v80 | 9.02 % | 7784 | nand3_1 (12.5 %) | 25 % | pass |
| `hd-corners` | ss_n40C_1v44 | 20.07 % | 1512 | inv_1 (20.1 %) | 25 % | pass |
| `hd-corners` | ff_100C_1v95 | 13.29 % | 1656 | inv_1 (13.3 %) | 25 % | pass |
| `hdll-corners` | ss_n40C_1v44 | 13.06 % | 1760 | inv_1 (13.1 %) | 25 % | pass |
| `hdll-corners` | ff_100C_1v95 | 9.67 % | 1672 | inv_1 (9.7 %) | 25 % | pass |
| `hd-library` | tt_025C_1v80 | 9.70 % | 36408 | o21ai_4 (17.2 %) | 25 % | pass |
| `hdll-library` | tt_025C_1v80 | 12.21 % | 30160 | o21ai_4 (18.6 %) | 25 % | pass |
| `hd-sense` | tt_025C_1v80 | 8.62 % | 6924 | a21oi_2 (8.6 %) | 25 % | pass |
