# Library at tt_0p45v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p45v`. Built at commit 0b0e546, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md, tests/test_second.py.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.


Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.77 | -1.25 | 25 | 14 | 12 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.28 | -0.87 | 17 | 13 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -0.57 | -1.59 | 32 | 13 | 12 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -0.53 | -1.38 | 28 | 14 | 13 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | +2.18 | -1.84 | 44 | 12 | 11 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.15 | -1.35 | 27 | 13 | 13 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.85 | +0.99 | 20 | 13 | 14 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.41 | -0.88 | 18 | 13 | 14 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.68 | -1.63 | 33 | 13 | 14 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -0.41 | -1.57 | 31 | 13 | 14 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.92 | -1.87 | 33 | 13 | 13 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -0.81 | -1.22 | 24 | 13 | 13 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.27 | -1.01 | 20 | 13 | 14 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.61 | -1.19 | 24 | 13 | 13 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -0.70 | -1.10 | 22 | 13 | 13 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.69 | -3.29 | 31 | 13 | 13 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | -0.41 | -1.33 | 19 | 16 | 14 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -2.13 | -1.01 | 25 | 13 | 13 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p45v | 315 | 0 | 320 | 0.9 |
| tables/tt_0p45v | 22886 | 0 | 28000 | 67.6 |
| capacitance/tt_0p45v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p45v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 476.0 s on 8 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 20 to 80% of the swing with a derate of 0.702. Pin capacitance, the charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 36.89 ps, R 64.08 ps, SL 25.58 ps), is 0.634 to 0.902 of the charge over the swing, which signoff does not compare.
