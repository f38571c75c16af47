# written by `accord design-chain --library hd --output tests/cases/chains/hd-4.toml xor2_1:B:A 'nand3_1:C:A&B' 'mux2i_1:A0:!A1&!S' 'mux2i_1:A1:!A0&S' 'nor2_1:A:!B' inv_1:A`; the copies of each stage, and of stage 1 on the driving inverter, are the least that put g * h of both its edges between 2 and 6
library = "sky130_fd_sc_hd"
corner = "tt_025C_1v80"
driver_copies = 1

[[stage]]
cell = "xor2_1"
pin = "B"
when = "A"
copies = 1

[[stage]]
cell = "nand3_1"
pin = "C"
when = "A&B"
copies = 1

[[stage]]
cell = "mux2i_1"
pin = "A0"
when = "!A1&!S"
copies = 1

[[stage]]
cell = "mux2i_1"
pin = "A1"
when = "!A0&S"
copies = 1

[[stage]]
cell = "nor2_1"
pin = "A"
when = "!B"
copies = 1

[[stage]]
cell = "inv_1"
pin = "A"
when = ""
copies = 2
