# Library at tt_0p30v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p30v`. Built at commit 0220ddb, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.85 | -0.81 | 17 | 10 | 10 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.97 | -0.81 | 19 | 9 | 8 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.62 | -1.23 | 32 | 9 | 8 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.07 | -1.07 | 21 | 10 | 9 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -0.55 | -1.23 | 25 | 9 | 9 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.26 | -1.01 | 25 | 9 | 8 |
| INVx2_ASAP7_75t_L | 8 | 1 | -1.30 | -1.11 | 26 | 12 | 11 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.93 | -1.49 | 30 | 11 | 10 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -1.88 | -1.68 | 38 | 10 | 8 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.27 | -1.70 | 34 | 11 | 11 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.75 | -1.08 | 22 | 10 | 10 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.61 | -1.92 | 38 | 10 | 8 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.75 | -0.39 | 15 | 13 | 13 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | +0.51 | -1.31 | 26 | 12 | 12 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -0.89 | -1.25 | 25 | 11 | 10 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.65 | -1.54 | 33 | 12 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | +1.98 | -1.63 | 40 | 11 | 11 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.71 | -1.69 | 34 | 11 | 11 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p30v | 315 | 0 | 320 | 1.0 |
| tables/tt_0p30v | 12841 | 0 | 28000 | 34.3 |
| capacitance/tt_0p30v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p30v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 237.6 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 10 to 90% of the swing with a derate of 1. The charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 120.1 ps, R 517 ps, SL 49.79 ps) is 0.621 to 0.898 of the charge over the swing. The written pin capacitance is the mean of the two, which signoff does not compare.
