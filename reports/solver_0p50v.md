# Library at tt_0p50v

Made by `python3 -m glimmerdelay library --config config/library_solver.toml` and `signoff run library_solver`. Built at commit ddd5c5d, with uncommitted changes in reports/devices.md.
This file is written by `python3 -m glimmerdelay report`.
Built by the own solver with the settings `config/solver.toml`, on the device tables and the plain netlists, so no figure of this Liberty comes from an ngspice run.


Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.62 | +1.16 | 15 | 15 | 13 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -2.17 | +1.72 | 43 | 14 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.18 | -1.35 | 27 | 14 | 12 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.32 | -1.90 | 26 | 15 | 13 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -1.83 | -1.25 | 37 | 13 | 12 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.52 | -1.25 | 30 | 14 | 13 |
| INVx2_ASAP7_75t_L | 8 | 1 | -2.05 | -1.67 | 39 | 16 | 14 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -1.44 | -1.17 | 29 | 16 | 14 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -2.21 | -1.25 | 26 | 16 | 14 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.71 | -1.38 | 34 | 16 | 14 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -1.39 | -1.42 | 28 | 15 | 14 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.58 | -1.37 | 32 | 15 | 14 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -1.62 | +1.61 | 32 | 16 | 14 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -2.40 | +1.41 | 48 | 15 | 14 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -1.68 | +1.04 | 34 | 16 | 14 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.77 | +1.11 | 35 | 16 | 14 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -1.27 | +1.33 | 25 | 16 | 14 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -2.25 | -1.63 | 35 | 15 | 13 |

| Step | Solver runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass | 315 | 315 | 320 | 24.6 |
| tables | 54341 | 52705 | 55000 | 660.7 |
| leakage | 102 | 102 | 120 | 0.5 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 690.9 s on 5 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

## Solver throughput

Measured by `python3 -m glimmerdelay throughput --config config/throughput.toml` at commit ddd5c5d with changes to reports/devices.md, on INVx2_ASAP7_75t_R A to Y at tt_0p50v. ngspice ran each point in a fresh run folder one after another, and the solver took the nominal points one run at a time and the batch points as one batch, each on one core. The worst error is that of the solver's delays and slews against those ngspice runs. Throughput is a figure, not a gate.

| Points | Solved as | ngspice s per point | Solver s per point | ngspice over solver | Worst error (%) |
|---|---|---|---|---|---|
| 20 | one run at a time | 0.052 | 0.722 | 0.07 | 1.14 |
| 200 | one batch | 0.037 | 0.017 | 2.23 | 1.14 |
