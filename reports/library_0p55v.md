# Library at tt_0p55v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p55v`. Built at commit 0220ddb, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.89 | -1.36 | 27 | 12 | 12 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -1.59 | -1.18 | 32 | 10 | 11 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.81 | -1.53 | 36 | 10 | 10 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -0.89 | -1.02 | 20 | 11 | 11 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -1.41 | -0.97 | 28 | 10 | 10 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.44 | -1.54 | 31 | 10 | 10 |
| INVx2_ASAP7_75t_L | 8 | 1 | -1.10 | -1.66 | 33 | 12 | 13 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.54 | -1.31 | 26 | 11 | 12 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.61 | -1.29 | 26 | 11 | 11 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -2.00 | -2.21 | 44 | 11 | 11 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -1.42 | -1.44 | 29 | 11 | 11 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.64 | -1.55 | 33 | 10 | 11 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -2.08 | -1.75 | 14 | 11 | 12 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -1.58 | -0.74 | 22 | 11 | 11 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -0.97 | -0.80 | 17 | 11 | 11 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.37 | -1.00 | 18 | 11 | 11 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -1.16 | -0.90 | 16 | 10 | 10 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.32 | -0.53 | 26 | 10 | 11 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p55v | 315 | 0 | 320 | 0.9 |
| tables/tt_0p55v | 14775 | 0 | 28000 | 36.6 |
| capacitance/tt_0p55v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p55v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 237.6 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 10 to 90% of the swing with a derate of 1. The charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 27.25 ps, R 38.54 ps, SL 21.49 ps) is 0.656 to 0.915 of the charge over the swing. The written pin capacitance is the mean of the two, which signoff does not compare.
