# Library at tt_0p45v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p45v`. Built at commit 7794711, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.83 | -1.49 | 30 | 15 | 12 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.27 | -0.86 | 17 | 14 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -0.48 | -1.45 | 29 | 13 | 13 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -0.67 | -1.29 | 26 | 14 | 13 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -1.27 | -1.18 | 25 | 12 | 13 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.37 | -1.21 | 27 | 13 | 13 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.64 | +0.53 | 13 | 15 | 14 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -2.01 | -2.21 | 24 | 15 | 13 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.57 | -1.46 | 29 | 15 | 13 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -0.68 | -1.51 | 30 | 15 | 13 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.63 | -1.29 | 21 | 14 | 13 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -0.53 | -1.11 | 22 | 15 | 13 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.97 | -0.68 | 19 | 15 | 14 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.63 | -0.88 | 18 | 15 | 13 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -0.87 | -1.31 | 25 | 15 | 12 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.36 | -2.29 | 25 | 15 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -1.25 | -1.63 | 25 | 15 | 14 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.65 | -1.29 | 26 | 15 | 12 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p45v | 315 | 0 | 320 | 0.3 |
| tables/tt_0p45v | 24288 | 0 | 37000 | 21.4 |
| capacitance/tt_0p45v | 63 | 63 | 70 | 0.4 |
| leakage/tt_0p45v | 102 | 0 | 120 | 0.0 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 155.9 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Pin capacitance, the charge up to the input's delay threshold, is 0.584 to 0.876 of the charge over the swing, which signoff does not compare.
