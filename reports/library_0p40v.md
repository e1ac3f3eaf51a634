# Library at tt_0p40v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p40v`. Built at commit 0220ddb, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -1.28 | -0.88 | 26 | 10 | 8 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -1.40 | -1.40 | 28 | 10 | 8 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.61 | -1.62 | 32 | 10 | 8 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.62 | -1.40 | 32 | 10 | 8 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -1.26 | -1.83 | 37 | 10 | 10 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.61 | -1.06 | 32 | 10 | 8 |
| INVx2_ASAP7_75t_L | 8 | 1 | -1.00 | -1.33 | 27 | 12 | 11 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.46 | -1.15 | 23 | 11 | 11 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -2.10 | -2.01 | 42 | 10 | 8 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.27 | -1.60 | 32 | 11 | 11 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -1.82 | -1.47 | 36 | 10 | 9 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.96 | -1.46 | 39 | 10 | 8 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.61 | -1.11 | 22 | 12 | 13 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.85 | -0.58 | 17 | 12 | 13 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -1.48 | -1.50 | 30 | 11 | 13 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.26 | -0.92 | 25 | 11 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -1.12 | -1.01 | 20 | 12 | 13 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.43 | -1.04 | 29 | 11 | 11 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p40v | 315 | 0 | 320 | 0.8 |
| tables/tt_0p40v | 13289 | 0 | 28000 | 34.1 |
| capacitance/tt_0p40v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p40v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 237.6 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 10 to 90% of the swing with a derate of 1. The charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 47.36 ps, R 98.57 ps, SL 29.51 ps) is 0.631 to 0.904 of the charge over the swing. The written pin capacitance is the mean of the two, which signoff does not compare.
