# Library at tt_0p35v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p35v`. Built at commit 0220ddb, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.14 | -0.73 | 15 | 10 | 10 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -1.49 | -0.85 | 30 | 9 | 8 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.78 | -1.38 | 36 | 9 | 8 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.83 | -1.65 | 37 | 9 | 8 |
| XOR2xp5_ASAP7_75t_R | 60 | 2 | -0.95 | -1.16 | 23 | 9 | 8 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.73 | -0.96 | 35 | 9 | 8 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.71 | -1.13 | 23 | 12 | 11 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -1.91 | -1.15 | 38 | 11 | 10 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -1.62 | -1.94 | 39 | 10 | 8 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.37 | -1.21 | 27 | 11 | 11 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -1.32 | -2.01 | 40 | 10 | 9 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.87 | -2.06 | 41 | 10 | 8 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.98 | -0.46 | 20 | 13 | 13 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -1.02 | -1.38 | 28 | 12 | 12 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -1.74 | -1.75 | 35 | 11 | 11 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -0.81 | -1.31 | 26 | 12 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -1.45 | -1.41 | 29 | 11 | 13 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -0.59 | -1.20 | 24 | 11 | 11 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p35v | 315 | 0 | 320 | 0.8 |
| tables/tt_0p35v | 12651 | 0 | 28000 | 31.0 |
| capacitance/tt_0p35v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p35v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 237.6 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 10 to 90% of the swing with a derate of 1. The charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 68.34 ps, R 189.2 ps, SL 36.32 ps) is 0.623 to 0.901 of the charge over the swing. The written pin capacitance is the mean of the two, which signoff does not compare.
