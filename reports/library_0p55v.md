# Library at tt_0p55v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p55v`. Built at commit 7794711, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -1.67 | -2.22 | 44 | 15 | 13 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.29 | -1.43 | 29 | 14 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -0.76 | -1.69 | 34 | 13 | 12 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -0.90 | -1.12 | 22 | 14 | 13 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -1.10 | -0.76 | 22 | 13 | 13 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.57 | -1.27 | 31 | 13 | 12 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.65 | -1.67 | 32 | 14 | 14 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | +0.47 | -1.36 | 26 | 14 | 14 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.28 | -1.20 | 24 | 14 | 12 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -0.87 | -1.38 | 28 | 14 | 13 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.54 | -0.92 | 18 | 15 | 14 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.57 | -1.48 | 22 | 14 | 13 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -2.08 | -2.70 | 21 | 13 | 13 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.46 | -1.22 | 24 | 13 | 12 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -0.89 | -1.24 | 25 | 13 | 12 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -2.24 | -2.12 | 24 | 13 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -0.96 | -0.88 | 18 | 15 | 14 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.53 | -0.92 | 18 | 13 | 12 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p55v | 315 | 0 | 320 | 0.3 |
| tables/tt_0p55v | 23086 | 0 | 37000 | 21.8 |
| capacitance/tt_0p55v | 63 | 63 | 70 | 0.4 |
| leakage/tt_0p55v | 102 | 0 | 120 | 0.0 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 155.9 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Pin capacitance, the charge up to the input's delay threshold, is 0.581 to 0.867 of the charge over the swing, which signoff does not compare.
