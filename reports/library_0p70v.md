# Library at tt_0p70v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p70v`. Built at commit 7794711, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.

- kit_median_error_tt_0p70v_plain_pct: 4.639

Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.74 | -0.84 | 17 | 14 | 13 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.81 | -1.15 | 23 | 14 | 12 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -0.52 | -0.98 | 20 | 13 | 12 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -0.78 | -1.41 | 28 | 14 | 12 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -0.63 | +0.94 | 19 | 13 | 12 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -0.85 | -1.16 | 23 | 13 | 12 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.73 | -1.27 | 22 | 12 | 13 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.87 | -0.96 | 19 | 12 | 12 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.47 | -0.93 | 17 | 12 | 12 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -2.31 | -1.27 | 15 | 12 | 12 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.40 | -0.97 | 19 | 12 | 13 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.80 | -1.22 | 15 | 12 | 12 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.28 | +0.40 | 8 | 12 | 12 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | +0.86 | -0.85 | 17 | 12 | 12 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -1.34 | -1.24 | 15 | 12 | 11 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.66 | -1.31 | 25 | 12 | 11 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | +1.31 | +1.21 | 13 | 13 | 13 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -2.31 | +0.52 | 25 | 12 | 11 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p70v | 315 | 0 | 320 | 0.4 |
| tables/tt_0p70v | 19810 | 0 | 37000 | 17.3 |
| capacitance/tt_0p70v | 63 | 63 | 70 | 0.4 |
| leakage/tt_0p70v | 102 | 0 | 120 | 0.0 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 155.9 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Pin capacitance, the charge up to the input's delay threshold, is 0.581 to 0.851 of the charge over the swing, which signoff does not compare.
