# Own solver

The solver is a second backend of the characteriser. It reads the rendered arc, leakage and operating-point decks of a cell's plain `.cdl` subcircuit, solves them with backward Euler and Newton on the device tables of the device bench, and prints the same `name = value` lines as ngspice. The characteriser's measurement, parsing, retry and Liberty writer are therefore shared, and a solver-built library differs from an ngspice-built one only in the simulation. A build whose settings name `solver = "config/solver.toml"` is solved here. Nothing in its Liberty comes from an ngspice run.

## Netlist

`glimmerdelay/netlist.py` reads the deck and its includes (the job's own `cell.sp` by name, the kit's model file by path). It takes:

| Line | Taken as |
|---|---|
| `R`, `C` | two nodes and a value above 0 |
| `V` | a DC value, or `pwl(...)` with times from 0 and increasing |
| `N` | drain, gate, source, bulk, model, `l` and `nfin` (an OSDI BSIM-CMG device) |
| `X` | a subcircuit call, flattened with the instance path before every internal node and element |
| `.include`, `.subckt`, `.ends`, `.model`, `.temp`, `.control`, `.endc`, `.end` | as ngspice |

Any other element, card or parameter, and any line it cannot parse, is an error that names the file and line. A line of the cell's own netlist is named by the kit file and the kit line on which its element starts, with the run folder after it, because the job's `cell.sp` is a rewrite of that file (continuations joined, `M` renamed `N`, `W` dropped). The `.model` cards only tell which models exist. Each device takes the table of its model, scaled by nfin, and the tables must be of the corner's process and temperature.

The control block takes `tran`, `op`, `meas tran`, `alter @source[pwl] = [...]`, `echo` and `print` of op vectors. Anything else is an error with its line. `glimmerdelay/measure.py` evaluates the `meas` lines by ngspice's own rules (crossing count, `last`, the shared `from` of trig and targ, Simpson's rule in `integ`), checked against ngspice on the same samples. On the solver's waveforms `integ` is the sum of each step's closing sample times the part of the step inside the window instead, because a backward Euler source current is the mean current over the step that ends at it, and that sum is the charge the source gave. Simpson's rule over the same samples put the supply charge of a rising output 0.65 to 1.14% high at 40 ps and 5.76 fF, 0.50 V (INVx2_R A, XOR2xp5_SL B), which is 9.7 to 45.7% of its internal energy, since C V^2 of the load is 13 to 40 times that energy.

## Method

Unknowns are the node voltages and the branch current of each voltage source, counted into its positive terminal as ngspice's `i(v)`. Every device contributes its four terminal currents and its charges qg, qd and qs, with qb the negative of their sum. The capacitive current is the charge difference over the step, so the charge given to a node over a run is the difference of its end charges. The Jacobian comes from the slopes of the table interpolant, which is C1 in every axis. The bulk current is stamped into the bulk node (VSS or VDD), never into the source. The tables have no bulk axis, which the kit's BSIM-CMG allows (no body effect).

The operating point ramps the sources up from 0 V in `source_steps` stages, each halved at most `halvings` times. Newton limits a node's change in one iteration to `limit_volts`, and converges when no node moves more than `vntol + reltol |v|`.

All limits are counts, in `config/solver.toml`:
- The step is at most the stop time of the first window over `steps_per_window`. A retry whose window is four times longer keeps that step and takes four times as many.
- While a source moves, the step is at most its 10-90% time over `steps_per_edge`, and steps land on every PWL corner.
- A step whose local truncation error at any node that no source drives is above `lte_mv` is refused and shortened, at most `rejections` times in a row. The estimate is h^2 / (h + h_previous) times the change of slope, because backward Euler's error in a 50% time grows as r / ln(1 + r) - 1 with r the step over the time constant.
- A step where Newton has not converged after `newton` iterations is halved, at most `halvings` times, and then the run fails with its deck and time.

## Tables and workers

The device bench records in its summary the path and SHA-256 of the model file and the OSDI binary it swept. Before any run the solver refuses tables whose digests differ from the kit's files now, a table file that holds another model than the type it is named for, and a corner whose supply lies past the tables' midpoint gate or drain axis. Each message names the files and the command that makes new tables.

Each worker of the pool solves on one thread. The package sets OpenBLAS, OpenMP and MKL to one thread before numpy loads, and a BLAS library that was loaded earlier is set by its own call. With six workers each holding a BLAS pool of every core, the 18-cell library had needed over an hour on eight cores before it ran out of its budget. A worker ignores SIGINT and ends when the process that started it ends, and an interrupted build stops its workers at once and keeps every finished run in the cache.

## Batches

Runs of one topology (the same elements, nodes, models and command sequence, with any values) are solved together, with arrays of shape runs x nodes. Each run keeps its own time, step and window. In a characteriser build the grid points of one arc and side state form a batch, split into batches of at most `batch` runs. Each run keeps its folder, output and cache entry as an ngspice run does. The cache key holds the deck, its files and includes, the solver's source, its limits and the device tables.

## Results

The CI sample (INVx2_R, NAND2xp5_L, XOR2xp5_SL) at 0.50 V, built by `python3 -m glimmerdelay library --config config/ci_solver.toml` at e776870 on 2 workers, needed 2,747 table runs and 770 s. `signoff run signoff/solver.toml` on it gave SIGNOFF PASS: 89 of 89 arcs items, with the worst errors against signoff's ngspice runs of the `.cdl` netlists -0.77% (INVx2_R), -1.54% (NAND2xp5_L) and -1.43% (XOR2xp5_SL). The kit ships no tables at 0.50 V, so signoff's reference check had nothing to compare. With one thread a worker, the same build needed the same 2,747 table runs and 85.4 s of characterisation on two cores in the clean-clone CI of ddd5c5d (`.ci/run` held to two cores by `taskset`), and `signoff run signoff/solver.toml` again gave SIGNOFF PASS with 89 of 89 arcs items.

All 18 cells at 0.50 V, built by `make solver-library` on a clean clone of ddd5c5d with five workers, needed 315 pre-pass, 54,341 table and 102 leakage runs in 691 s of characterisation. `signoff run signoff/library_solver.toml` gave SIGNOFF PASS with 772 of 772 arcs items, and no cell is left out. The worst delay error of any cell is -2.40% (NAND2xp5_SL) and the worst slew error -1.90% (AOI21xp5_R), at most 48% of the bound. The figures of every cell and the throughput are in `reports/solver_0p50v.md`. The build of e776870, whose six workers each ran a BLAS pool of every core, had needed 26,841 table runs after an hour and stopped at its budget of 30,000 after 1 h 23 min.

Leakage of every input state of the three cells at 0.50 V lies within 0.52% of ngspice on the same decks (one run of a scratch script on the working tree between 97e85a5 and e776870, which the test `test_leakage_of_every_input_state_against_ngspice` repeats with a bound of 2%). With the channel current alone in place of the terminal currents, INVx2_R with A = 0 came out 22.7% low and NAND2xp5_L 5.5% low.

At 40 ps and 5.76 fF, 0.50 V, INVx2_R A and XOR2xp5_SL B in both side states lie within 0.61% of ngspice in delay, 1.16% in transition, 0.05% in pin capacitance, 1.51% in internal energy and 0.31% in supply charge, except the supply charge of XOR2xp5_SL's falling input with A high, a 0.03 fC charge that is 1.94% low. These figures are one run of a scratch script on the working tree just before ddd5c5d, which is not kept. `test_solver_against_ngspice_on_one_inverter_point_at_0p50v`, `test_solver_against_ngspice_on_one_xor_point_at_0p50v` and `test_internal_energy_of_a_rising_output_against_ngspice` hold the same figures to the arc bound of 5% (with the 2 ps floor for times). With the gate charge and its two slopes doubled in the solver, the capacitance comes out about 100% high and the XOR's fall delay 14.9% high, and the tests fail.

Over 36 arc points of XOR2xp5_SL A with B = 0 at 0.50 V (slews 3 to 600 ps, the eight loads of the grid), the solver's delay lay within 0.23% and its slew within 1.25% of ngspice at `lte_mv` = 0.1 (0.16% and 0.88% at 0.05 mV, 0.31% and 1.77% at 0.2 mV), with 22 s for the batch on one core. That run was made by a scratch script on the working tree between 97e85a5 and e776870, with `reltol` 4e-6 as in `config/solver.toml`, and is not kept in the project.
