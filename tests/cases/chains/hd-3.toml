# written by `accord design-chain --library hd --output tests/cases/chains/hd-3.toml 'o21ai_4:B1:A1&!A2' 'mux2i_1:A1:A0&S' 'a21oi_2:B1:!A1&A2' 'o21ai_4:A1:!A2&B1' nand2_1:B:A 'o21ai_4:B1:!A1&A2' 'nand3_1:B:A&C' 'a21oi_2:B1:A1&!A2'`; the copies of each stage, and of stage 1 on the driving inverter, are the least that put g * h of both its edges between 2 and 6
library = "sky130_fd_sc_hd"
corner = "tt_025C_1v80"
driver_copies = 0

[[stage]]
cell = "o21ai_4"
pin = "B1"
when = "A1&!A2"
copies = 7

[[stage]]
cell = "mux2i_1"
pin = "A1"
when = "A0&S"
copies = 0

[[stage]]
cell = "a21oi_2"
pin = "B1"
when = "!A1&A2"
copies = 0

[[stage]]
cell = "o21ai_4"
pin = "A1"
when = "!A2&B1"
copies = 5

[[stage]]
cell = "nand2_1"
pin = "B"
when = "A"
copies = 0

[[stage]]
cell = "o21ai_4"
pin = "B1"
when = "!A1&A2"
copies = 6

[[stage]]
cell = "nand3_1"
pin = "B"
when = "A&C"
copies = 0

[[stage]]
cell = "a21oi_2"
pin = "B1"
when = "A1&!A2"
copies = 2
