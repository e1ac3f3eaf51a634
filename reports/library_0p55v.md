# Library at tt_0p55v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p55v`. Built at commit 0b0e546, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md, tests/test_second.py.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | +0.33 | -1.25 | 25 | 14 | 13 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.64 | -1.10 | 22 | 13 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -0.50 | -1.51 | 30 | 12 | 12 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -0.85 | -1.07 | 21 | 13 | 13 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -0.92 | -1.32 | 26 | 12 | 12 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -0.89 | -2.57 | 51 | 12 | 12 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.64 | -1.53 | 28 | 13 | 13 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.78 | -1.96 | 36 | 13 | 13 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.41 | -1.43 | 29 | 13 | 13 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.28 | -1.43 | 28 | 13 | 13 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.70 | -1.30 | 26 | 12 | 14 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.81 | -2.72 | 29 | 12 | 13 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -2.11 | -3.49 | 24 | 13 | 13 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.64 | -1.07 | 21 | 12 | 13 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -0.48 | -1.07 | 21 | 12 | 12 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -2.21 | -2.82 | 26 | 12 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -0.52 | -1.13 | 23 | 12 | 14 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.32 | -1.85 | 26 | 12 | 12 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p55v | 315 | 0 | 320 | 0.9 |
| tables/tt_0p55v | 20475 | 0 | 28000 | 60.1 |
| capacitance/tt_0p55v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p55v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 476.0 s on 8 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 20 to 80% of the swing with a derate of 0.6979. Pin capacitance, the charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 27.25 ps, R 38.54 ps, SL 21.49 ps), is 0.651 to 0.907 of the charge over the swing, which signoff does not compare.
