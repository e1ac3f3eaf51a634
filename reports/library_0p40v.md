# Library at tt_0p40v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p40v`. Built at commit 7794711, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.21 | -0.94 | 19 | 15 | 12 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.64 | -1.20 | 24 | 14 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.36 | -1.30 | 27 | 13 | 13 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.38 | -1.34 | 28 | 14 | 13 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -0.58 | -1.61 | 32 | 13 | 13 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -0.62 | -1.12 | 22 | 13 | 13 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.91 | -0.79 | 18 | 16 | 14 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.38 | -1.11 | 22 | 15 | 14 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -1.03 | -1.23 | 25 | 15 | 13 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -0.95 | -1.71 | 34 | 15 | 14 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -1.11 | -1.83 | 37 | 14 | 13 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -0.90 | -1.05 | 21 | 15 | 13 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.68 | -0.90 | 18 | 15 | 14 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.73 | -0.91 | 18 | 15 | 13 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -1.64 | -1.09 | 22 | 15 | 13 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -0.50 | -1.33 | 27 | 15 | 13 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -0.88 | -0.96 | 19 | 15 | 13 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.83 | -1.13 | 25 | 15 | 12 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p40v | 315 | 0 | 320 | 0.3 |
| tables/tt_0p40v | 24675 | 0 | 37000 | 22.1 |
| capacitance/tt_0p40v | 63 | 63 | 70 | 0.4 |
| leakage/tt_0p40v | 102 | 0 | 120 | 0.0 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 155.9 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Pin capacitance, the charge up to the input's delay threshold, is 0.586 to 0.877 of the charge over the swing, which signoff does not compare.
