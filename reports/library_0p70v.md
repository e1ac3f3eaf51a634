# Library at tt_0p70v

Made by `python3 -m glimmerdelay library --config config/library.toml` and `signoff run library` at commit efc7a23 with uncommitted changes.
This file is written by `python3 -m glimmerdelay report`.

Verdict of signoff: **PASS**.

- kit_median_error_tt_0p70v_plain_pct: 2.137

Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is larger, so a small delay can be more than 5% off and pass; the last error column gives the largest share of that bound used by any item of the cell.

| Cell | Items | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | Slew points | Load points |
|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 8 | -0.41 | -1.24 | 25 | 14 | 14 |
| NAND2xp5_ASAP7_75t_R | 16 | -1.14 | -1.88 | 30 | 13 | 13 |
| NOR3xp33_ASAP7_75t_R | 24 | -1.39 | -1.32 | 21 | 12 | 11 |
| AOI21xp5_ASAP7_75t_R | 48 | -1.29 | -1.25 | 25 | 13 | 12 |
| XOR2xp5_ASAP7_75t_R | 48 | -2.65 | -1.39 | 28 | 12 | 13 |
| MAJIxp5_ASAP7_75t_R | 72 | -5.86 | +2.16 | 80 | 12 | 11 |
| INVx2_ASAP7_75t_L | 8 | -1.30 | -1.70 | 28 | 13 | 13 |
| NAND2xp5_ASAP7_75t_L | 16 | -0.72 | -1.49 | 30 | 13 | 13 |
| NOR3xp33_ASAP7_75t_L | 24 | -0.66 | -1.45 | 21 | 14 | 13 |
| AOI21xp5_ASAP7_75t_L | 48 | -1.53 | -1.68 | 31 | 13 | 13 |
| XOR2xp5_ASAP7_75t_L | 48 | -1.28 | -1.42 | 28 | 13 | 12 |
| MAJIxp5_ASAP7_75t_L | 72 | -4.64 | -1.00 | 25 | 12 | 12 |
| INVx2_ASAP7_75t_SL | 8 | -0.50 | -0.34 | 10 | 13 | 12 |
| NAND2xp5_ASAP7_75t_SL | 16 | -0.94 | -1.48 | 30 | 13 | 12 |
| NOR3xp33_ASAP7_75t_SL | 24 | -0.85 | -1.61 | 24 | 13 | 12 |
| AOI21xp5_ASAP7_75t_SL | 48 | +4.20 | -1.78 | 29 | 13 | 12 |
| XOR2xp5_ASAP7_75t_SL | 48 | +2.38 | -1.82 | 24 | 13 | 13 |
| MAJIxp5_ASAP7_75t_SL | 72 | -1.03 | -1.26 | 25 | 12 | 12 |

| Step | ngspice runs needed | Simulated | Budget | Wall seconds |
|---|---|---|---|---|
| prepass | 315 | 315 | 320 | 134.1 |
| tables | 20580 | 20321 | 24000 | 1438.4 |
| leakage | 102 | 0 | 120 | 0.1 |

Wall time of the characterisation: 1577.7 s on 6 workers.

No arc missed 5% or 2 ps at any cell centre, so none was left out.
