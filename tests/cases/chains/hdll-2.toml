# written by `accord design-chain --library hdll --output tests/cases/chains/hdll-2.toml nand2_1:B:A xor2_1:A:B 'mux2i_1:A0:A1&!S' nand2_1:B:A 'a21oi_2:A2:A1&!B1' nand2_1:A:B 'o21ai_4:B1:A1&A2' inv_8:A`; the copies of each stage, and of stage 1 on the driving inverter, are the least that put g * h of both its edges between 2 and 6
library = "sky130_fd_sc_hdll"
corner = "tt_025C_1v80"
driver_copies = 2

[[stage]]
cell = "nand2_1"
pin = "B"
when = "A"
copies = 0

[[stage]]
cell = "xor2_1"
pin = "A"
when = "B"
copies = 1

[[stage]]
cell = "mux2i_1"
pin = "A0"
when = "A1&!S"
copies = 1

[[stage]]
cell = "nand2_1"
pin = "B"
when = "A"
copies = 0

[[stage]]
cell = "a21oi_2"
pin = "A2"
when = "A1&!B1"
copies = 2

[[stage]]
cell = "nand2_1"
pin = "A"
when = "B"
copies = 0

[[stage]]
cell = "o21ai_4"
pin = "B1"
when = "A1&A2"
copies = 0

[[stage]]
cell = "inv_8"
pin = "A"
when = ""
copies = 2
