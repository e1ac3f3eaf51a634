# Library at every corner

Made by `python3 -m glimmerdelay library --config config/library.toml` and one `signoff run` a corner, on 6 workers. Built at commit 0220ddb, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md. This file is written by `python3 -m glimmerdelay report --corners build/library --signoff 'build/signoff/library_{supply}/report.json' --before reports/library_0p70v_ramp.md --out reports/library_low.md`.

| Corner | Verdict of signoff | Cells | Largest share of the bound (%) | Table runs needed | Simulated | Seconds of all steps |
|---|---|---|---|---|---|---|
| tt_0p70v | PASS | 18 | 30 | 14054 | 0 | 35 |
| tt_0p55v | PASS | 18 | 44 | 14775 | 0 | 38 |
| tt_0p45v | PASS | 18 | 40 | 14358 | 0 | 34 |
| tt_0p40v | PASS | 18 | 42 | 13289 | 0 | 35 |
| tt_0p35v | PASS | 18 | 41 | 12651 | 0 | 32 |
| tt_0p30v | PASS | 18 | 40 | 12841 | 0 | 36 |

Simulated counts the table runs that this build ran, and the seconds are this build's own. A run that was needed but not simulated was read from the run cache, filled by an earlier build.

The share of the bound is the table's distance from signoff's own ngspice runs over the bound of 5% or 2 ps, whichever is larger, as in each corner's own report. Each cell's largest share at each corner follows, with the pins left out of a corner's Liberty where any were.

| Cell | tt_0p70v | tt_0p55v | tt_0p45v | tt_0p40v | tt_0p35v | tt_0p30v |
|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 12 | 27 | 11 | 26 | 15 | 17 |
| NAND2xp5_ASAP7_75t_R | 25 | 32 | 38 | 28 | 30 | 19 |
| NOR3xp33_ASAP7_75t_R | 20 | 36 | 33 | 32 | 36 | 32 |
| AOI21xp5_ASAP7_75t_R | 28 | 20 | 40 | 32 | 37 | 21 |
| XOR2xp5_ASAP7_75t_R | 28 | 28 | 29 | 37 | 23 | 25 |
| MAJIxp5_ASAP7_75t_R | 30 | 31 | 26 | 32 | 35 | 25 |
| INVx2_ASAP7_75t_L | 25 | 33 | 18 | 27 | 23 | 26 |
| NAND2xp5_ASAP7_75t_L | 28 | 26 | 27 | 23 | 38 | 30 |
| NOR3xp33_ASAP7_75t_L | 13 | 26 | 31 | 42 | 39 | 38 |
| AOI21xp5_ASAP7_75t_L | 24 | 44 | 29 | 32 | 27 | 34 |
| XOR2xp5_ASAP7_75t_L | 15 | 29 | 39 | 36 | 40 | 22 |
| MAJIxp5_ASAP7_75t_L | 13 | 33 | 28 | 39 | 41 | 38 |
| INVx2_ASAP7_75t_SL | 4 | 14 | 8 | 22 | 20 | 15 |
| NAND2xp5_ASAP7_75t_SL | 23 | 22 | 21 | 17 | 28 | 26 |
| NOR3xp33_ASAP7_75t_SL | 16 | 17 | 26 | 30 | 35 | 25 |
| AOI21xp5_ASAP7_75t_SL | 20 | 18 | 24 | 25 | 26 | 33 |
| XOR2xp5_ASAP7_75t_SL | 21 | 16 | 27 | 20 | 29 | 40 |
| MAJIxp5_ASAP7_75t_SL | 15 | 26 | 22 | 29 | 24 | 34 |

## Kit median at 0.70 V

| Input edge | Build | Kit median error (%) | Largest share of the bound (%) |
|---|---|---|---|
| straight ramp | 48fb1fd, from reports/library_0p70v_ramp.md | 2.155 | 37 |
| driver waveform | 0220ddb | 2.875 | 30 |

## Driver waveforms

![driver waveforms](library_low_waveforms.png)

The waveform of each corner is the input edge of the fifth stage of an INVx2_L fanout-of-four chain, from `config/waveforms.toml`. The 50% point and the 1% point are given from the 10% point in 10-90% times (a straight ramp has 0.5 and -0.11). The departure is each edge's largest distance from the average in share of swing.

| Corner | 10-90% time (ps) | 50% point | 1% point | Departure of rise, fall | Stage delay R, L, SL (ps) | Window at 0 fF R, L, SL (ps) | Steps a window | abstol |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v | 22.103 | 0.429 | -0.165 | 0.021, 0.021 | 19.702, 16.092, 13.981 | 60, 60, 60 | 400.0 | 1e-10 |
| tt_0p55v | 27.247 | 0.435 | -0.162 | 0.026, 0.026 | 30.788, 21.767, 17.17 | 94, 81, 74 | 800.0 | 1e-10 |
| tt_0p45v | 36.894 | 0.445 | -0.162 | 0.029, 0.029 | 55.19, 31.776, 22.029 | 168, 118, 95 | 800.0 | 1e-10 |
| tt_0p40v | 47.361 | 0.451 | -0.162 | 0.029, 0.029 | 88.569, 42.554, 26.516 | 270, 159, 114 | 800.0 | 1e-10 |
| tt_0p35v | 68.345 | 0.459 | -0.162 | 0.028, 0.027 | 177.569, 64.137, 34.088 | 541, 239, 146 | 800.0 | 1e-10 |
| tt_0p30v | 120.089 | 0.466 | -0.163 | 0.023, 0.023 | 503.597, 116.972, 48.502 | 1534, 436, 208 | 800.0 | 1e-10 |
