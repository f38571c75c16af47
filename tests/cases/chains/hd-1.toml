# written by `accord design-chain --library hd --output tests/cases/chains/hd-1.toml 'nor2_1:B:!A' 'a21oi_2:B1:!A1&!A2' 'o21ai_4:A2:!A1&B1' xor2_1:B:A inv_1:A 'a21oi_2:A1:A2&!B1' 'mux2i_1:S:!A0&A1' 'nand3_1:A:B&C'`; the copies of each stage, and of stage 1 on the driving inverter, are the least that put g * h of both its edges between 2 and 6
library = "sky130_fd_sc_hd"
corner = "tt_025C_1v80"
driver_copies = 2

[[stage]]
cell = "nor2_1"
pin = "B"
when = "!A"
copies = 0

[[stage]]
cell = "a21oi_2"
pin = "B1"
when = "!A1&!A2"
copies = 0

[[stage]]
cell = "o21ai_4"
pin = "A2"
when = "!A1&B1"
copies = 3

[[stage]]
cell = "xor2_1"
pin = "B"
when = "A"
copies = 1

[[stage]]
cell = "inv_1"
pin = "A"
when = ""
copies = 1

[[stage]]
cell = "a21oi_2"
pin = "A1"
when = "A2&!B1"
copies = 1

[[stage]]
cell = "mux2i_1"
pin = "S"
when = "!A0&A1"
copies = 1

[[stage]]
cell = "nand3_1"
pin = "A"
when = "B&C"
copies = 2
