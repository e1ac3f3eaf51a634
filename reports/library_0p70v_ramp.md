# Library at tt_0p70v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library`. Built at commit 48fb1fd.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.

- kit_median_error_tt_0p70v_plain_pct: 2.155

Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than the percentage off and pass. The last error column gives the largest share of that bound used by any item of the cell. A group that allows several side states is run by signoff in each of them, and its error is the distance from the table to the range of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.

| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | 1 | -0.41 | -1.24 | 25 | 14 | 14 |
| NAND2xp5_ASAP7_75t_R | 16 | 1 | -1.14 | -1.88 | 30 | 13 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | 1 | -1.39 | -1.52 | 30 | 12 | 11 |
| AOI21xp5_ASAP7_75t_R | 48 | 3 | -0.77 | -1.25 | 25 | 13 | 12 |
| XOR2xp5_ASAP7_75t_R | 48 | 2 | -0.53 | -1.39 | 28 | 12 | 13 |
| MAJIxp5_ASAP7_75t_R | 72 | 2 | -1.21 | -1.83 | 37 | 12 | 11 |
| INVx2_ASAP7_75t_L | 8 | 1 | -1.30 | -1.70 | 28 | 13 | 13 |
| NAND2xp5_ASAP7_75t_L | 16 | 1 | -0.72 | -1.49 | 30 | 13 | 13 |
| NOR3xp33_ASAP7_75t_L | 24 | 1 | -0.65 | -1.45 | 21 | 14 | 13 |
| AOI21xp5_ASAP7_75t_L | 48 | 3 | -1.53 | -1.68 | 31 | 13 | 13 |
| XOR2xp5_ASAP7_75t_L | 48 | 2 | -1.27 | -1.41 | 28 | 13 | 12 |
| MAJIxp5_ASAP7_75t_L | 72 | 2 | -0.98 | -1.00 | 20 | 12 | 12 |
| INVx2_ASAP7_75t_SL | 8 | 1 | -0.50 | -0.34 | 10 | 13 | 12 |
| NAND2xp5_ASAP7_75t_SL | 16 | 1 | -0.94 | -1.48 | 30 | 13 | 12 |
| NOR3xp33_ASAP7_75t_SL | 24 | 1 | -0.84 | -1.61 | 24 | 13 | 12 |
| AOI21xp5_ASAP7_75t_SL | 48 | 3 | +4.20 | -1.78 | 29 | 13 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | 2 | +2.38 | -1.82 | 24 | 13 | 13 |
| MAJIxp5_ASAP7_75t_SL | 72 | 2 | -1.02 | -1.26 | 25 | 12 | 12 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass | 315 | 315 | 320 | 127.0 |
| tables | 20326 | 20305 | 24000 | 1177.7 |
| leakage | 102 | 102 | 120 | 0.6 |

A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by a centre that refinement later made a grid point.

Wall time of the characterisation: 1312.6 s on 8 workers.

Every requested drive is in the kit, so no cell stands in for another.

No arc missed 5% or 2 ps at any cell centre, so none was left out.
