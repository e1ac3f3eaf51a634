# Library at tt_0p70v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p70v`. Built at commit 0220ddb, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.

- kit_median_error_tt_0p70v_plain_pct: 2.875

Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.42 | -0.59 | 12 | 12 | 13 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -1.53 | -1.36 | 25 | 11 | 12 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.38 | -1.00 | 20 | 10 | 11 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.41 | -1.66 | 28 | 11 | 11 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -1.36 | -1.40 | 28 | 9 | 9 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.52 | -0.94 | 30 | 10 | 10 |
| INVx2_ASAP7_75t_L | 8 | 1 | -1.37 | -1.49 | 25 | 11 | 12 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -2.72 | -1.38 | 28 | 10 | 11 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.85 | -0.83 | 13 | 11 | 11 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.34 | -1.44 | 24 | 10 | 11 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.72 | -0.77 | 15 | 12 | 11 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | +1.84 | -0.63 | 13 | 10 | 10 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.45 | +0.44 | 4 | 10 | 10 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -2.30 | -1.13 | 23 | 10 | 10 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -1.01 | +0.79 | 16 | 11 | 11 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.68 | -1.01 | 20 | 10 | 10 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -1.29 | -0.53 | 21 | 11 | 10 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.27 | -0.66 | 15 | 10 | 10 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p70v | 315 | 0 | 320 | 0.8 |
| tables/tt_0p70v | 14054 | 0 | 28000 | 33.8 |
| capacitance/tt_0p70v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p70v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 237.6 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 10 to 90% of the swing with a derate of 1. The charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 22.1 ps, R 27.06 ps, SL 19.2 ps) is 0.668 to 0.920 of the charge over the swing. The written pin capacitance is the mean of the two, which signoff does not compare.
