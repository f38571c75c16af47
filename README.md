# accord-twin

accord-twin characterises sky130_fd_sc_hdll cells beside their sky130_fd_sc_hd twins with the equivalent-linear-resistance method of the thesis "Optimum Design of Subquarter-micrometer-gate CMOS/SOI Circuits for High-speed and Low-power Operation" (Chapters 3 and 4). Every figure comes from the project's own ngspice runs on the kits' transistor netlists. For each arc and output edge it reports the equivalent linear resistance (ELR) in two windows, the ring-oscillator delay at fanouts 1 to 4, the effective capacitance three ways (Ceff from the ring's current, C_L from an open array driven at three frequencies, and CL0 and CL1 from the saturation currents), the leak current I_L, the ring model's delay and current against the ring, the AC-versus-DC coefficient k_AC, and the delay split T0 and T1, proved against a separate fanout-3 chain. It gives each arc's logical effort g and parasitic delay p against the T1 of its library's inv_1, and for each arc and input edge the pin's input capacitance at a fixed slew and load, with the greatest over the pin's states as Liberty's `rise_capacitance`, `fall_capacitance` and `capacitance`. For each arc and output edge it fits NLDM delay and slew surfaces through direct runs on the shipped table's index grid, refines the table, proves it on 16 unseen points per arc, and writes an NLDM Liberty per library and corner from these models, which OpenSTA and Yosys read and `signoff` judges against fresh ngspice runs and the kit's own tables.

One worker process handles one cell in its own run folder. It loads a single cell deck with 10 instances of the cell (five ring stages and a load bank for each), the device models and every bench, and rewires it between analyses with `alter`, and after the benches it extracts its own cell's rows and runs the grid and model on the same deck, so the models are parsed once per cell. The benches are described in [doc/method.rst](doc/method.rst), their measured costs in [doc/budgets.rst](doc/budgets.rst), and the project's answers to the design review in [doc/design_review.rst](doc/design_review.rst). The reference data of every characterised cell at tt_025C_1v80 is committed in [runs/reference/](runs/reference) and summarised in [runs/tt-reference.md](runs/tt-reference.md), and the figures of inv_1 and nand3_1 at the three corners are in [runs/first-cells.md](runs/first-cells.md). The fitted model of every characterised cell at tt_025C_1v80, and of inv_1 at ss_n40C_1v44 and ff_100C_1v95, is committed in [libs/models/](libs/models), one file per cell, and its unseen-point errors are summarised in [runs/grid-tt.md](runs/grid-tt.md), [runs/grid-ss.md](runs/grid-ss.md) and [runs/grid-ff.md](runs/grid-ff.md). The written library of every characterised cell at tt_025C_1v80 is committed in [libs/tt_025C_1v80/](libs/tt_025C_1v80), the CI sample's in [libs/sample/](libs/sample), and their `signoff` verdicts and kit medians are in [runs/liberty.md](runs/liberty.md).

## Commands

On a fresh machine with the sky130A and sky130_fd_sc_hdll kits under `$PDK_ROOT` and ngspice's shared library installed, this installs into a virtual environment and runs the main job, from each cell's netlist through its benches, proofs, grid, model and unseen-point gate to the Liberty (every cell of the specification in both libraries at tt_025C_1v80: inv_1, nand3_1, a21oi_2, o21ai_4, inv_8, nand2_1, xor2_1, mux2i_1 and buf_1, and the spares nor2_1 and buf_2, which stand in for nand2_1 and buf_1 when the Yosys mapping needs them):

    make install && .venv/bin/accord run

The run ends by writing `build/tt_025C_1v80/sky130_fd_sc_hd.lib` and `build/tt_025C_1v80/sky130_fd_sc_hdll.lib` from the model that each cell's worker made on the build's own reference data, leaving out a cell that failed, which is named with its reason. No publish, copy or commit is needed between the stages, and a run from a checkout with uncommitted changes records that it was. OpenSTA reads a written library as any other:

    printf 'read_liberty build/tt_025C_1v80/sky130_fd_sc_hdll.lib\nreport_lib_cell sky130_fd_sc_hdll__tt_025C_1v80_accord/sky130_fd_sc_hdll__nand3_1\n' | sta -no_init -no_splash

The tests, which CI runs through `.ci/run`, are started with:

    make test

`make test` runs pytest, checks the ring model against the closed-form case in `tests/cases/leak-share/`, characterises the CI sample (inv_1, nand3_1, nand2_1 and buf_1 of both libraries) at tt_025C_1v80 with its grid and model, applies the fanout-3 gate to the reference data of each, recomputes the gate for every committed arc and compares the sample with its committed rows, runs the grid of hd xor2_1 afresh at its committed unseen points, recomputes every committed model and its unseen-point gate and compares the sample with its committed values, does the same for inv_1 of both libraries at ss_n40C_1v44 and ff_100C_1v95, writes the sample's Liberty at the three corners, rewrites every committed library from the committed models and compares it, times every chain of `sta/` with OpenSTA on the committed libraries and on the sample's against its committed ngspice delays and simulates one chain of each library afresh, maps `synth/datapath.v` with Yosys on the committed libraries (also without nand2_1) and on the sample and proves each netlist equivalent, judges the effort playback of every chain case in `tests/cases/chains/` from its committed delays and simulates one chain of each library afresh against them, runs `signoff` on every configuration of the table in [Method](doc/method.rst) (Written library), draws the error histograms of each library at the three corners into `build/histograms/`, and prints `signoff/pending`.

The committed reference data is renewed from a clean checkout by `make signoff-cells reference`, which runs `signoff` on `signoff/hd-cells.toml` and `signoff/hdll-cells.toml`, characterises every cell at tt_025C_1v80, writes `runs/reference/LIBRARY.CORNER.csv` and writes `runs/tt-reference.md` with the two verdicts. A table whose runs were made with older benches fails `accord check-published`. The same run makes every cell's model, and `make models` then checks and copies the model files into `libs/models/` and writes `runs/grid-tt.md`. From a clean checkout of the committed models, `make libraries` writes `libs/tt_025C_1v80/`, and after `make run grid corners liberty` the sample's Liberty files are copied into `libs/sample/` by `make sample`.

| command | does |
|---|---|
| `accord run [--build B] [--corner C] [--library L ...] [--cells C ...] [--jobs N] [--root R]` | the main job: characterise each cell, a cell written as LIBRARY/CELL in that library alone and each library's inv_1 added where it is not named, run its grid on the same deck, extract and prove the reference data, and write each library's Liberty from the models of the cells that did not fail, whose whole-cell rule reads the committed verdicts of `--root` at every other corner; raw data in `build/CORNER/LIBRARY/CELL/raw.json`, the model beside it in `model.json`, and a failed cell named with its reason (exit 2) |
| `accord extract [--build B] [--corner C] [--library L ...]` | rewrite `build/CORNER/LIBRARY/reference.csv` from the raw data alone |
| `accord prove [--build B] [--corner C] [--library L ...]` | fanout-3 gate, refitted from the raw data of every cell of the runs, and the step discharge of every arc against the ELR integral within 2 % |
| `accord report [--build B] [--corner C ...] [--library L ...] [--title T] [--signoff FILE ...] [--output F]` | write `runs/first-cells.md` with one section per corner, and the verdicts of saved `signoff` runs |
| `accord publish [--build B] [--corner C] [--library L ...] [--root R]` | write the committed reference data `runs/reference/LIBRARY.CORNER.csv`, replacing the rows of the build's cells and keeping every other committed cell with the command and commit of its own run, and marking a cell with an arc past the gate `withheld` |
| `accord check-published [--corner C] [--library L ...] [--root R] [--build B]` | check every column of the committed reference data: rows and senses against the kit, every derived column recomputed from the measured ones within its written digits, the fanout-3 gate and the step check, and with `--build` every measured column of a fresh build within its tolerance (Accuracy gates in [Method](doc/method.rst)) |
| `accord grid [--build B] [--corner C] [--library L ...] [--cells C ...] [--jobs N] [--reference R] [--root R] [--repeat]` | the grid stage of `accord run` alone: grid bench, fitted surfaces, refined table and unseen points of every arc, on the build's own `reference.csv` or with `--reference` on that checkout's committed reference data, a cell written as LIBRARY/CELL in that library alone; `build/CORNER/LIBRARY/CELL/model.json`, and with `--repeat` the committed unseen points of `--root` are simulated instead of chosen (NLDM grid and model in [Method](doc/method.rst)) |
| `accord publish-models [--build B] [--corner C] [--library L ...] [--root R]` | check every model file of a build as `check-models` checks a committed one, and only when all pass copy them into `libs/models/LIBRARY/CORNER/CELL.json` (exit 1 for an edited value, 2 for a wrong or garbled file, nothing written in either case) |
| `accord check-models [--corner C] [--library L ...] [--root R] [--build B [--cells C ...]]` | refit, refine and choose again from every committed model file, recompute the unseen-point gate of every arc, require a model for every committed cell and the listing of every cell that misses, and with `--build` compare the fresh values of a build with the committed ones |
| `accord grid-report [--corner C] [--library L ...] [--root R] [--output F]` | write `runs/grid-tt.md` from the committed models |
| `accord liberty [--build B] [--corner C] [--library L ...] [--cells C ...] [--root R] [--output F] [--fresh] [--every-cell]` | write `build/CORNER/LIBRARY.lib` from each named cell's model, the build's own and else the committed one (with `--fresh` the build's alone), a cell written as LIBRARY/CELL in that library alone, leaving out every cell past a gate at any committed corner, which must be listed as `accord:liberty:LIBRARY/CELL` in `signoff/pending`; `--every-cell` writes them too (Written library in [Method](doc/method.rst)) |
| `accord publish-liberty [--corner C] [--library L ...] [--root R]` | write `libs/CORNER/LIBRARY.lib` from the committed models, from a checkout without uncommitted changes |
| `accord check-liberty [--corner C] [--library L ...] [--root R]` | write every committed library again with the command and commit of its first line, and compare |
| `accord synth LIBERTY ... [--without CELL ...] [--build B] [--root R]` | map `synth/datapath.v` with Yosys's `abc -liberty` on each library, or on a copy without the cells named, and prove the netlist equivalent with the library's `function` strings |
| `accord signoff-report --configs NAME ... [--build B] [--root R] [--output F]` | write `runs/liberty.md` from the saved `signoff` runs of `make signoff`: each configuration's verdict and the kit median of each corner |
| `accord signoff-config --library L [--corner C ...] --cells C ... --output F` | write a `signoff` configuration with the fanout-3 bench and rows of every cell |
| `accord elr CELL [--library L] [--corner C] [--build B]` | ELR of every arc and edge of one cell, without rings |
| `accord check-fixture FILE [--library L] [--cell C] [--corner C] [--build B]` | ELR of a fixture netlist against the kit netlist, within 2 % |
| `accord check-model CASE ...` | the ring model's delay, current and leak share against cases of closed-form values |
| `accord bench CELL [--library L]` | the fanout-3 proof that `signoff` runs as a `[[bench]]`, the cell given by its full name or by its short name and `--library` |
| `accord playback [CASE ...] [--root R] [--simulate [--write]] [--stages] [--build B] [--jobs N]` | effort playback: the sum of (g * h + p) * tau of every chain case in `tests/cases/chains/` against its committed ngspice delays within 10 %, a miss passing only when every cell of the chain is listed in `signoff/pending` as left out of the effort model, and with `--simulate` the chains run afresh against those delays within 0.1 % (Effort playback in [Method](doc/method.rst)) |
| `accord timed [CHAIN ...] [--liberty LIB ...] [--sample LIB ...] [--root R] [--simulate [--write]] [--write-scripts] [--stages] [--report F] [--build B] [--jobs N]` | time every chain of `sta/` with OpenSTA on each written library and compare its path delays with the committed ngspice delays within 10 %, a committed library (`--liberty`) timing every chain of its library and corner and a sample (`--sample`) the chains whose cells it holds, a miss passing only when every cell of the chain is listed as `accord:timed:LIBRARY/CELL` with its error; with `--simulate` the chains run afresh against their committed delays (Timed paths in [Method](doc/method.rst)) |
| `accord histograms [--corner C] [--configs NAME ...] [--build B] [--root R] [--output D]` | draw each library's unseen-point errors and its errors against the kit's tables from the saved `signoff` runs (Error histograms in [Method](doc/method.rst)) |
| `accord design-chain --library L [--corner C] [--root R] --output F [--replace] CELL:PIN[:WHEN] ...` | write a chain case with the least copies per stage, and of stage 1 on the driving inv_1, that put g * h of both edges between 2 and 6; an existing case is replaced only with `--replace`, which names its delays file as stale |

Every command exits with 0 when its gates pass, 1 when a gate misses or a committed value was edited, and 2 when something could not run (an unknown corner, library or cell, a missing, garbled or misplaced file, a commit that git does not know, a folder that another command holds, an ngspice failure, a crash or an interrupt). The reasons are printed on stderr with the file and, where there is one, the line or record, and the figures of a passing run on stdout. A command checks every input it reads before it deletes or writes a file, so a refused run leaves good data as it was.

ngspice runs in-process through its shared library, which is taken from `ACCORD_LIBNGSPICE` when that is set, and otherwise is the `libngspice` that `ctypes.util.find_library` finds, then `/usr/local/lib/libngspice.so`, then `/usr/lib/x86_64-linux-gnu/libngspice.so.0`. `--jobs` is the count of worker processes, one ngspice run on one thread each, and defaults to the machine's core count (`os.cpu_count()`).

`accord run` checks every name before it starts a worker. It records the cells of the run in `build/CORNER/LIBRARY/cells.json`, each with the command line and commit of the run that wrote its `raw.json`, so a cell whose worker an interrupt kept from starting keeps the run of its earlier raw data, and `extract`, `prove` and `report` expect complete raw data for each of them, so a cell that failed must be run again before the folder can be proved. The run and `extract` hold an exclusive lock on each library folder they write, while `prove`, `report`, `publish`, `elr`, `check-published --build` and `check-models --build` hold a shared one, so no folder is written while another command reads or writes it, and the second command is refused at once. `run`, `elr` and `check-fixture` load libngspice before they touch any folder. A worker writes its `raw.json` only when every bench has ended, through a temporary file and a rename. A line on stderr marks the end of each bench of each cell with the elapsed time. One SIGINT, SIGTERM or SIGHUP stops the run within a second or so. The workers are killed, a cell that did not finish leaves no `raw.json`, and a cell whose worker had not started keeps the files of its earlier run.

## Release 2 figures

Every figure below is at tt_025C_1v80 and comes from the project's own ngspice runs.

| figure | hd | hdll | run |
|---|---|---|---|
| worst unseen-point error, over the bound of 5 % or 2 ps | 0.748 (nor2_1 A delay, -4.12 %) | 0.520 (a21oi_2 B1 slew, +2.90 %) | [runs/grid-tt.md](runs/grid-tt.md), models of the main job `accord run` at commit 41fa2b2 |
| median error against the kit's tables, every written cell | 9.70 % | 12.21 % | [runs/liberty.md](runs/liberty.md), `signoff` at commit ebb952e |
| worst timed-path error, OpenSTA against ngspice | +5.50 % (hd-3 fall) | +4.61 % (hdll-3 rise) | [runs/timed.md](runs/timed.md), OpenSTA at commit ebb952e on the ngspice delays of `accord timed --simulate --write` at commit bccc1c8 |
| worst effort-playback error, g and p against ngspice | +7.04 % (hd-4 rise) | +8.23 % (hdll-4 rise) | `accord playback --simulate --write` at commit ad29fd3, [Method](doc/method.rst) (Effort playback) |

The error histograms of each library and corner are in [runs/histograms/](runs/histograms), written by `make histograms HISTOGRAMS=runs/histograms` after `make signoff`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. It judges what the project builds and is never edited or wrapped here. Only a last line of `SIGNOFF PASS` is signed off. Its configurations in `signoff/` judge the written libraries with its liberty, logic, arcs and reference checks: the CI sample at tt_025C_1v80 (`hd.toml`, `hdll.toml`), inv_1 at ss_n40C_1v44 and ff_100C_1v95 (`hd-corners.toml`, `hdll-corners.toml`), every committed cell (`hd-library.toml`, `hdll-library.toml`), and hd a21oi_2 alone for the wrong-sense fault (`hd-sense.toml`). Their `[[spec]]` rows hold the fanout-3 error of every arc and edge of the sample to at most its bound, with the rings and chain run afresh on `signoff`'s own header and netlist. The locked limit files in `signoff/` are copies made with the command that `signoff help project` gives, and `signoff run` compares them itself.

Every figure not yet met and every cell, corner, bench, release and fault of the specification not yet built is listed with its reason in `signoff/pending`. An accuracy gate (fanout-3, unseen points, timed paths, kit median) is never placed there, and a test fails if one is.
