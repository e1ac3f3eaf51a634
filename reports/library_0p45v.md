# Library at tt_0p45v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p45v`. Built at commit 0220ddb, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.64 | -0.55 | 11 | 11 | 10 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -1.90 | -1.77 | 38 | 10 | 8 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.33 | -1.65 | 33 | 10 | 8 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.46 | -1.99 | 40 | 10 | 8 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -0.94 | -1.56 | 29 | 10 | 10 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.29 | -1.26 | 26 | 10 | 8 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.89 | -0.56 | 18 | 12 | 13 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -1.35 | -1.48 | 27 | 11 | 12 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -1.54 | -1.24 | 31 | 10 | 11 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.15 | -1.43 | 29 | 11 | 12 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -1.51 | -1.97 | 39 | 11 | 11 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.39 | -1.25 | 28 | 10 | 11 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.38 | -0.20 | 8 | 12 | 13 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.81 | -1.07 | 21 | 12 | 12 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -1.39 | -1.26 | 26 | 11 | 13 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.28 | -1.43 | 24 | 11 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -0.73 | -1.36 | 27 | 11 | 11 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.13 | -1.08 | 22 | 11 | 11 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p45v | 315 | 0 | 320 | 0.6 |
| tables/tt_0p45v | 14358 | 0 | 28000 | 32.7 |
| capacitance/tt_0p45v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p45v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 237.6 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 10 to 90% of the swing with a derate of 1. The charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 36.89 ps, R 64.08 ps, SL 25.58 ps) is 0.640 to 0.908 of the charge over the swing. The written pin capacitance is the mean of the two, which signoff does not compare.
