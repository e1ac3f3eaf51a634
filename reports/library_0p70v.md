# Library at tt_0p70v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library_0p70v`. Built at commit 0b0e546, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md, tests/test_second.py.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.

- kit_median_error_tt_0p70v_plain_pct: 9.858

Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.24 | -0.50 | 9 | 12 | 13 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -0.60 | -1.86 | 32 | 12 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.43 | -0.90 | 18 | 12 | 12 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -1.34 | -1.66 | 33 | 12 | 13 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -0.88 | -1.26 | 25 | 12 | 12 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -0.66 | -1.28 | 26 | 12 | 12 |
| INVx2_ASAP7_75t_L | 8 | 1 | -0.45 | -1.01 | 20 | 12 | 13 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.92 | -0.75 | 18 | 12 | 13 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.60 | -1.25 | 19 | 12 | 13 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.95 | -1.10 | 14 | 12 | 13 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -0.44 | -1.16 | 23 | 12 | 13 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -1.86 | -1.81 | 19 | 12 | 13 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.31 | -0.64 | 13 | 12 | 12 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.69 | -1.45 | 26 | 12 | 11 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -1.27 | -1.67 | 17 | 12 | 12 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | -1.17 | -1.96 | 31 | 12 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | +2.39 | -1.20 | 48 | 11 | 12 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.56 | -1.11 | 20 | 12 | 12 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass/tt_0p70v | 315 | 0 | 320 | 1.2 |
| tables/tt_0p70v | 19590 | 0 | 28000 | 45.7 |
| capacitance/tt_0p70v | 63 | 0 | 70 | 0.1 |
| leakage/tt_0p70v | 102 | 0 | 120 | 0.1 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 476.0 s on 8 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.

Transitions are measured from 20 to 80% of the swing with a derate of 0.6961. Pin capacitance, the charge up to the input's delay threshold from an edge of the flavour's fanout-of-four slew (L 22.1 ps, R 27.06 ps, SL 19.2 ps), is 0.664 to 0.917 of the charge over the swing, which signoff does not compare.
