# Library at tt_0p35v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p35v`. Built at commit 7794711, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.45 | -1.52 | 30 | 15 | 13 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.38 | -1.26 | 25 | 14 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -0.69 | -1.35 | 27 | 13 | 13 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.60 | -1.57 | 32 | 14 | 13 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -1.16 | -1.17 | 23 | 13 | 13 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.03 | -1.58 | 32 | 13 | 13 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.27 | -0.93 | 19 | 16 | 14 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -1.02 | -1.04 | 21 | 15 | 14 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -1.12 | -1.58 | 32 | 15 | 13 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -0.82 | -1.30 | 26 | 15 | 14 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.71 | -2.62 | 52 | 14 | 13 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -0.82 | -1.59 | 32 | 15 | 13 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.37 | -0.63 | 13 | 16 | 14 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.33 | -1.31 | 26 | 15 | 13 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -0.47 | -1.20 | 24 | 15 | 13 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.09 | -1.38 | 28 | 15 | 13 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -0.36 | -1.30 | 26 | 15 | 14 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -0.42 | -1.33 | 27 | 15 | 12 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p35v | 315 | 0 | 320 | 0.4 |
| tables/tt_0p35v | 24929 | 0 | 37000 | 21.4 |
| capacitance/tt_0p35v | 63 | 63 | 70 | 0.4 |
| leakage/tt_0p35v | 102 | 0 | 120 | 0.0 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 155.9 s on 6 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Pin capacitance, the charge up to the input's delay threshold, is 0.589 to 0.872 of the charge over the swing, which signoff does not compare.
