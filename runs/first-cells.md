# First cells at tt_025C_1v80

Every figure below comes from `make run` at commit 64f665d27230, run on the kits' netlists with ngspice through libngspice. The report is written by `accord report` from the reference data in `build/tt_025C_1v80/LIBRARY/reference.csv` and the bench costs that each worker recorded.

## sky130_fd_sc_hd

Resistance and delay split per arc and edge. ELR is in kOhm, delays in ps. The step column is the 1 pF step discharge against C times the 50 to 100 % integral.

| cell | pin | when | edge | ELR 10-90 | ELR 50-100 | step error % | fo1 | fo2 | fo3 | fo4 | T0 | T1 | T0 + 3 T1 | stage fo3 | error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | - | rise | 9.575 | 9.198 | 0.17 | 31.12 | 52.92 | 75.65 | 98.64 | 8.27 | 22.55 | 75.93 | 75.62 | 0.40 |
| inv_1 | A | - | fall | 3.769 | 4.014 | 0.19 | 21.74 | 37.14 | 52.22 | 67.31 | 6.65 | 15.18 | 52.18 | 52.24 | -0.12 |
| nand3_1 | A | B&C | rise | 9.575 | 9.198 | 0.22 | 49.79 | 79.27 | 109.55 | 140.21 | 19.32 | 30.19 | 109.88 | 109.44 | 0.40 |
| nand3_1 | A | B&C | fall | 9.381 | 9.474 | 0.23 | 40.20 | 62.31 | 85.09 | 108.10 | 17.31 | 22.67 | 85.32 | 85.10 | 0.26 |
| nand3_1 | B | A&C | rise | 9.575 | 9.198 | 0.35 | 59.47 | 87.11 | 115.61 | 144.50 | 30.77 | 28.40 | 115.96 | 115.60 | 0.31 |
| nand3_1 | B | A&C | fall | 9.381 | 9.474 | 0.31 | 45.54 | 65.91 | 86.74 | 107.91 | 24.54 | 20.82 | 87.00 | 89.06 | -2.31 |
| nand3_1 | C | A&B | rise | 9.575 | 9.198 | 0.47 | 65.92 | 93.74 | 122.48 | 151.64 | 36.97 | 28.63 | 122.85 | 122.51 | 0.28 |
| nand3_1 | C | A&B | fall | 9.381 | 9.474 | 0.35 | 47.59 | 66.75 | 85.68 | 104.62 | 28.66 | 19.00 | 85.65 | 89.41 | -4.20 |

Logic levels, currents and effective capacitance per arc. Currents are in uA (Iddq in nA), periods in ps and Ceff (ring) in fF per stage.

| cell | pin | V_H (V) | V_L (V) | Iddq | period fo1 | Idda fo1 | Ceff fo1 | Ceff fo2 | Ceff fo3 | Ceff fo4 |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | 1.8000 | 0.0000 | 0.0009 | 264.31 | 20.62 | 3.03 | 5.08 | 7.15 | 9.21 |
| nand3_1 | A | 1.8000 | 0.0000 | 0.0023 | 449.95 | 14.26 | 3.56 | 5.63 | 7.69 | 9.76 |
| nand3_1 | B | 1.8000 | 0.0000 | 0.0023 | 525.03 | 14.63 | 4.27 | 6.26 | 8.25 | 10.25 |
| nand3_1 | C | 1.8000 | 0.0000 | 0.0023 | 567.56 | 15.48 | 4.88 | 6.87 | 8.87 | 10.87 |

## sky130_fd_sc_hdll

Resistance and delay split per arc and edge. ELR is in kOhm, delays in ps. The step column is the 1 pF step discharge against C times the 50 to 100 % integral.

| cell | pin | when | edge | ELR 10-90 | ELR 50-100 | step error % | fo1 | fo2 | fo3 | fo4 | T0 | T1 | T0 + 3 T1 | stage fo3 | error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | - | rise | 9.014 | 8.610 | 0.18 | 32.88 | 56.19 | 80.28 | 105.01 | 8.47 | 24.10 | 80.76 | 80.23 | 0.66 |
| inv_1 | A | - | fall | 3.991 | 4.268 | 0.21 | 24.66 | 42.00 | 59.14 | 75.92 | 7.70 | 17.07 | 58.91 | 59.17 | -0.44 |
| nand3_1 | A | B&C | rise | 9.014 | 8.610 | 0.23 | 53.04 | 85.79 | 119.42 | 153.47 | 19.20 | 33.53 | 119.78 | 119.31 | 0.40 |
| nand3_1 | A | B&C | fall | 9.944 | 10.146 | 0.25 | 45.51 | 70.74 | 96.51 | 122.44 | 19.66 | 25.67 | 96.68 | 96.52 | 0.16 |
| nand3_1 | B | A&C | rise | 9.014 | 8.610 | 0.36 | 61.99 | 92.72 | 124.47 | 156.66 | 30.01 | 31.62 | 124.87 | 124.43 | 0.35 |
| nand3_1 | B | A&C | fall | 9.944 | 10.146 | 0.33 | 50.96 | 74.42 | 98.28 | 122.42 | 26.95 | 23.85 | 98.50 | 100.84 | -2.32 |
| nand3_1 | C | A&B | rise | 9.014 | 8.610 | 0.48 | 67.75 | 98.56 | 130.47 | 162.84 | 35.61 | 31.76 | 130.89 | 130.44 | 0.35 |
| nand3_1 | C | A&B | fall | 9.944 | 10.146 | 0.36 | 52.98 | 75.16 | 97.13 | 119.08 | 31.02 | 22.02 | 97.09 | 101.35 | -4.21 |

Logic levels, currents and effective capacitance per arc. Currents are in uA (Iddq in nA), periods in ps and Ceff (ring) in fF per stage.

| cell | pin | V_H (V) | V_L (V) | Iddq | period fo1 | Idda fo1 | Ceff fo1 | Ceff fo2 | Ceff fo3 | Ceff fo4 |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | 1.8000 | 0.0000 | 0.0002 | 287.72 | 20.57 | 3.29 | 5.54 | 7.80 | 10.06 |
| nand3_1 | A | 1.8000 | 0.0000 | 0.0005 | 492.77 | 13.95 | 3.82 | 6.08 | 8.34 | 10.60 |
| nand3_1 | B | 1.8000 | 0.0000 | 0.0006 | 564.71 | 14.33 | 4.50 | 6.68 | 8.87 | 11.07 |
| nand3_1 | C | 1.8000 | 0.0000 | 0.0006 | 603.62 | 15.18 | 5.09 | 7.28 | 9.47 | 11.66 |

## Bench costs

Seconds per bench for each cell's worker, one ngspice thread each, and the worker's peak resident memory.

| cell | load | elr | array | step | ring A:- | stage | total | ring A:B&C | ring B:A&C | ring C:A&B | memory (MB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 9.9 | 0.6 | 0.0 | 0.5 | 16.2 | 1.5 | 28.7 | - | - | - | 160 |
| sky130_fd_sc_hd__nand3_1 | 10.7 | 1.6 | 0.1 | 1.8 | - | 18.1 | 170.3 | 47.1 | 46.9 | 44.1 | 217 |
| sky130_fd_sc_hdll__inv_1 | 9.8 | 0.5 | 0.0 | 0.5 | 13.8 | 2.3 | 26.9 | - | - | - | 164 |
| sky130_fd_sc_hdll__nand3_1 | 13.2 | 2.7 | 0.2 | 2.7 | - | 18.5 | 187.4 | 45.9 | 43.3 | 60.9 | 222 |
