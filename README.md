# glimmerdelay

glimmerdelay characterises ASAP7 combinational cells from its own ngspice runs and writes Liberty files that OpenSTA and Yosys read. It targets the near- and subthreshold supplies of a sensor chip for which the kit ships no timing data. The cells are INVx2, NAND2xp5, NOR3xp33, AOI21xp5, XOR2xp5 and MAJIxp5 in the R, L and SL flavours.

## Set-up and use

The two commands below do all set-up. Each makes a Python 3.11 virtual environment under `build/venv` and installs numpy, scipy, pandas, matplotlib and pytest from PyPI.

| Command | What it does |
|---|---|
| `make library` | Runs the device bench, the matrix array and its gate-voltage study and writes `reports/devices.md`, `reports/dma.md` and `reports/dma_study.md` with its plots. It then characterises all 18 cells at the six corners of `config/library.toml` (0.70, 0.55, 0.45, 0.40, 0.35 and 0.30 V) with ngspice, writes `build/library/lib/CORNER/*.lib` with the Verilog models (`verilog/*.v` at 0.70 V, `build/library/verilog/CORNER/` at the others), times the paths of `synth/sensor_logic.v` and the chains of `synth/chain.v` and `synth/chain_three.v` at every corner against ngspice and writes `reports/paths.md` (below), runs `signoff run signoff/library_0pXXv.toml` for each corner and writes `reports/library_0pXXv.md` for each, and `reports/library_low.md` with every corner side by side, the kit median at 0.70 V against the straight-ramp build of `reports/library_0p70v_ramp.md`, and the driver waveforms with their plot. Every corner is signed off and reported before the job fails on any of them. At 0220ddb every corner passes its timed paths and signoff, and the job ends with exit 0 |
| `make test` | What CI runs: builds the CI sample (`config/ci.toml`), INVx2_R at 0.40, 0.35 and 0.30 V with NAND2xp5_R and XOR2xp5_R added at 0.35 V (`config/ci_low.toml`), the timed paths at 0.70 and 0.35 V (with the chain of `synth/chain_three.v` at 0.35 V, the only chain whose cells the CI builds hold), the device bench, the matrix array, a reduced study (`config/dma_study_ci.toml`) and the CI sample at 0.50 V with the own solver (`config/ci_solver.toml`), runs pytest, checks `signoff/pending` against the libraries, prints it and runs `signoff run` on `signoff/solver.toml`, `signoff/ci_0p40v.toml`, `ci_0p35v.toml`, `ci_0p30v.toml` and `signoff/ci.toml` |

Validation builds have make targets of their own and stay outside the main job. `make solver-library` builds all 18 cells at 0.50 V with the own solver, measures its throughput against ngspice, runs `signoff run signoff/library_solver.toml` and writes `reports/solver_0p50v.md`.

`make waveforms` makes the driver waveform of every corner again, and `make transient-study` measures the transient step and abstol of every corner (both below). `make bench` prints the runs and seconds of each step and corner of the CI sample, of its low corners and of the solver's CI sample against their budgets in `config/budget.toml`, which hold at each corner by itself. `GLIMMER_WORKERS=N`, in the environment or on the make command line, sets the number of ngspice runs in parallel for make and for every `python3 -m glimmerdelay` command, a whole number of at least 1 (the default is one per core). `--workers N` of a command overrides it.

A build configuration names its kit, cells, corners, build folder and run budget:

```toml
kit = "asap7"
cells = ["INVx2_R", "NAND2xp5_L", "XOR2xp5_SL"]   # or cells = ["INVx2"] with flavours = ["R", "L", "SL"]
corners = ["tt_0p70v"]
build = "build/ci"
budget = "ci"                                     # a section of config/budget.toml
```

`python3 -m glimmerdelay library --config FILE [--settings DIR] [--workers N]` builds it. The settings folder (`config/` by default) holds `kit.toml`, `corners.toml`, `waveforms.toml`, `grids.toml` and `budget.toml`. Every file is checked on reading, and an unknown or missing key, an empty list or a value out of range stops the build before any ngspice run. A requested drive that the kit lacks is replaced by the nearest one, which is printed and named in the report. Results are cached under `BUILD/runs/` by the content of all that each run reads, so a repeated build simulates only what changed. A run folder left by a killed build is removed by the next build once its process has gone. Every command that runs ngspice prints its progress to standard error, the runs done of the runs needed, at each tenth of a step, with steps named by corner (`tables/tt_0p30v`).

Every command exits with 0 when it has passed, 1 when a figure of a bench is past its bound, 2 for bad input or a failed run, 3 when a file or folder cannot be written, with the path named, and 130 when interrupted by SIGINT, which keeps every finished run in the cache. Solver workers end with the command that started them. A bench checks its settings whole before it runs, and replaces its summary and tables only once every run has passed, so a settings error or a failed run leaves the earlier summary and tables as they were.

## Corners and the driver waveform

Each corner of `config/corners.toml` gives its process, supply and temperature, the transient window of its arc decks and, where the transient study chose them, `steps_per_window` and ngspice's `abstol`. A corner with `scaled_from = "tt_0p70v"` takes the window of that corner scaled for each flavour by the ratio of the flavour's fanout-of-four stage delays at the two corners. The slew index is set for each flavour and corner from that flavour's own output slews, and each corner's run budgets hold by themselves.

Every arc deck drives its input with the corner's driver waveform, scaled so that its 10-90% time is the index slew. Output transitions are measured from 10% to 90% of the swing with a derate of 1, as the kit's own Liberty gives them (`[transition]` in `config/grids.toml`). Pin capacitance is the mean of the charge drawn up to the delay threshold from an edge of the flavour's fanout-of-four slew and the charge over the swing. The method is in the note Nominal NLDM characterisation under `doc/`. `python3 -m glimmerdelay waveform --corner NAME [--settings DIR] [--workers N]` simulates a chain of INVx2 cells of each flavour at the corner, each stage driving the next and three copies of itself, for the stage delays and the slew, and a chain of INVx2_L cells in which each stage drives a 3 fF capacitor and an ideal copy of its output drives the next stage. The input edge of the fifth stage of that loaded chain, in units of its 10-90% time and in share of swing with rise and fall averaged, goes into `config/waveforms.toml` with the command and commit that made it, beside the stage delay of each flavour, the L chain's slew and each edge's largest departure from the average. The same list is written as `[models] waveform` into every signoff configuration of that one corner, so signoff drives each cell as the tables were made. A garbled or non-monotone list is an error.

`python3 -m glimmerdelay transient-study --config config/transient_study.toml --corner NAME` runs hard arc points at candidate steps and values of `abstol` against a reference run of four times the steps at an `abstol` of 1e-14, and chooses the cheapest candidate whose worst delay or slew error is within a tenth of the arc bound. It exits 1 where none is. Its summary goes to `build/transient_study/NAME.json`, and the choice is copied into `config/corners.toml` by hand.

A run whose output does not reach the far rail within a window four times the first is an error that names the corner, cell, pin, side state, slew and load, never a default or a dropped point.

## Timed paths

`python3 -m glimmerdelay paths --config config/paths.toml --build BUILD [--corner NAME ...] [--workers N] [--report FILE]` maps `synth/sensor_logic.v` onto each corner's Liberty with Yosys (`synth/map.tcl`), times it with OpenSTA (`sta/time_path.tcl`), finds a vector that sensitises the worst path of each output edge, and simulates the whole mapped netlist with ngspice (`decks/path.sp`). OpenSTA's arrival on a copy of the library in which each path instance keeps only its true timing group must lie within 10% of ngspice, at two input transitions and two output loads off every index point. The bench also times the chains of `[chains]` in `config/paths.toml`: `synth/chain.v`, thirteen stages through the six functions with one or nine extra pins on every net, in each flavour and once with its stages in R, SL and L in turn, and `synth/chain_three.v`, seven stages through INVx2, NAND2xp5 and XOR2xp5 in R, each with and without 0.3 fF of wire on every net, from its first stage's output to its end, under the same bound. A corner whose Liberty lacks the chain's cells, as the CI builds do, runs no chain, and the report says so. A corner that misses has its Liberty renamed to `.lib.path_miss`, so it stays out of the written libraries, and the command exits 1. The summary goes to `BUILD/paths/summary.json`. The method is in the note Timed paths under `doc/`.

A build configuration may add cells at one corner under `[added]`, as `config/ci_low.toml` adds NAND2xp5_R and XOR2xp5_R at 0.35 V so that the design maps there.

## Device bench

`python3 -m glimmerdelay devices --config config/devices.toml [--settings DIR] [--workers N] [--report FILE]` sweeps the n and p devices of each flavour at one fin, and writes their look-up tables to `BUILD/tables/MODEL.npz` and a summary to `BUILD/summary.json` (BUILD is `build/devices`). The tables hold the channel current, the four terminal currents (gate tunnelling and GIDL included) and the charges qg, qd and qs over gate voltage, drain voltage and gate length, and are made again on every run, never committed. The bench plays each table back against fresh ngspice sweeps off its grid, checks that current and charge scale with nfin, and extracts thresholds by the maximum-transconductance and constant-current methods. A figure past its bound in `config/devices.toml` is printed and the command exits 1, unless it is a terminal-current playback miss that `signoff/pending` lists under its own key (`glimmer:devices:playback/TYPE/CURRENT`). `make devices` runs it with the report `reports/devices.md` and its two plots.

`config/variation.toml` holds the base seed and the mismatch sigmas of the variation scheme: a threshold sigma per fin for each device model and a gate-length sigma. The kit ships no mismatch data, so these sigmas are assumptions.

## Device matrix array

`python3 -m glimmerdelay dma --config config/dma.toml [--settings DIR] [--workers N] [--report FILE]` simulates the device matrix array of the Hiroshima DMA paper: n chains of m single-fin DUTs with the variation scheme's draws, joined by connecting transistors. It estimates the mean and standard deviation of the DUTs' conductance from G_on and G_off, and compares them with the DUTs' own gds. It also compares real connecting transistors with ideal ones, adds series resistors, and checks G against DC runs and hand values. A figure past its bound is printed and the command exits 1. `make dma` runs it with the report `reports/dma.md`. `python3 -m glimmerdelay dma-bounds --config config/dma.toml --write` draws the exact network to set the estimator bounds, and writes them at the end of that file. Without `--write` it exits 1 when the file holds other bounds. The method is in the note Device matrix array and the derivation in the note Matrix-array estimators, both under `doc/`.

`python3 -m glimmerdelay dma-study --config config/dma_study.toml [--settings DIR] [--workers N]` runs the gate-voltage study of the paper's sections 3 and 4 on the 21 x 21 array: sigma/g0 from 0.20 to 0.80 V for n_R, n_L, n_SL and p_R DUTs, with ideal and real switches, without resistors and with 70 and 100 Ohm at 10, 20 and 30% spread. It needs the device tables of the device bench, and writes `build/dma_study/summary.json`. `python3 -m glimmerdelay report --study build/dma_study --out reports/dma_study.md` writes the report and one plot a flavour beside it. A run past a gate of the bench, a known population that differs from the device table, or a resistor change that differs from its hand value is printed and the command exits 1. `make study` runs both.

## Own solver

A build configuration with the key `solver = "config/solver.toml"` is built by the own solver instead of ngspice. The solver reads each rendered deck of the cell's plain `.cdl` netlist and solves it with backward Euler and Newton on the device tables of the device bench, so `make devices` (or `make ci-devices`) must have run first. The device bench records the content digests of the model file and the OSDI binary that it swept, and the solver refuses tables whose digests differ from the kit's files, or that do not reach a corner's supply, before any run. Its limits are counts, in `config/solver.toml`, and each worker solves on one thread, as an ngspice run does. The measurement, retry, cache and Liberty writer are those of the ngspice backend, and signoff judges the library against its own ngspice runs of the same `.cdl` netlists. `python3 -m glimmerdelay throughput --config config/throughput.toml` times the solver against ngspice over the same arc points on one core each, and `python3 -m glimmerdelay report --build BUILD [--corner NAME] --signoff REPORT --throughput build/throughput/summary.json --out FILE` adds that figure to the library report. The method is in the note Own solver under `doc/`.

## Tools the project needs

| Tool | Use |
|---|---|
| ngspice with OSDI | every simulation, with the kit's BSIM-CMG model |
| OpenSTA (`sta`) and Yosys | read by signoff; the timed-path bench maps and times its design with them |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ASAP7 in `$PDK_ROOT` and the flow platform in `$FLOW_HOME` | models, netlists, LEF and the header values of the shipped Liberty |

`signoff run` ends with one verdict line. SIGNOFF PASS is the only verdict that signs a library off. SIGNOFF OPEN, PARTIAL, FAIL and ERROR are not sign-off.

## Layout

| Path | Content |
|---|---|
| `glimmerdelay/` | the command line (`cli.py`) and the build steps it calls (`flow.py`), kit access, ngspice runs, device bench and look-up tables, variation scheme, matrix array, arcs, NLDM tables, the own solver with its netlist reader and measurements, Liberty and Verilog writers, reports, the pending-list check |
| `decks/` | SPICE deck templates |
| `synth/` | the design of the timed paths and its Yosys mapping script |
| `sta/` | the OpenSTA script of the timed paths |
| `config/` | kit, corners, driver waveforms, grids, run budgets, the transient study, the build configurations of ngspice and of the solver, the solver's limits and throughput points, the device bench, the matrix array with its bounds, its study in full and reduced for CI, and the variation sigmas |
| `signoff/` | signoff configurations and `pending`, the list of everything not met or not built |
| `verilog/` | functional models with specify delays, written by `python3 -m glimmerdelay verilog` |
| `lib/` | a small committed Liberty sample |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | method notes, the own solver, the matrix-array derivation and the design review table |
| `tests/` | pytest cases, with inputs we wrote in `tests/cases/` |
