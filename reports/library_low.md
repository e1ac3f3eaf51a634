# Library at every corner

Made by `python3 -m glimmerdelay library --config config/library.toml` and one `signoff run` a corner, on 8 workers. Built at commit 0b0e546, with uncommitted changes in reports/devices.md, reports/dma.md, reports/dma_study.md, tests/test_second.py. This file is written by `python3 -m glimmerdelay report --corners build/library --signoff 'build/signoff/library_{supply}/report.json' --before reports/library_0p70v_ramp.md --out reports/library_low.md`.

| Corner | Verdict of signoff | Cells | Largest share of the bound (%) | Table runs needed | Simulated | Seconds of all steps |
|---|---|---|---|---|---|---|
| tt_0p70v | PASS | 18 | 48 | 19590 | 0 | 47 |
| tt_0p55v | PASS | 18 | 51 | 20475 | 0 | 61 |
| tt_0p45v | PASS | 18 | 44 | 22886 | 0 | 69 |
| tt_0p40v | set aside by the timed-path bench (-10.78%, chain SL rise, no wire), not signed off | 18 | none | 24548 | 0 | 68 |
| tt_0p35v | set aside by the timed-path bench (-10.61%, chain SL rise, no wire), not signed off | 18 | none | 25736 | 0 | 80 |
| tt_0p30v | set aside by the timed-path bench (+12.05%, fall at 81.17 ps and 1.3 fF), not signed off | 18 | none | 27937 | 0 | 89 |

Simulated counts the table runs that this build ran, and the seconds are this build's own. A run that was needed but not simulated was read from the run cache, filled by an earlier build.

The share of the bound is the table's distance from signoff's own ngspice runs over the bound of 5% or 2 ps, whichever is larger, as in each corner's own report. Each cell's largest share at each corner follows, with the pins left out of a corner's Liberty where any were.

| Cell | tt_0p70v | tt_0p55v | tt_0p45v | tt_0p40v | tt_0p35v | tt_0p30v |
|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | 9 | 25 | 25 | set aside | set aside | set aside |
| NAND2xp5_ASAP7_75t_R | 32 | 22 | 17 | set aside | set aside | set aside |
| NOR3xp33_ASAP7_75t_R | 18 | 30 | 32 | set aside | set aside | set aside |
| AOI21xp5_ASAP7_75t_R | 33 | 21 | 28 | set aside | set aside | set aside |
| XOR2xp5_ASAP7_75t_R | 25 | 26 | 44 | set aside | set aside | set aside |
| MAJIxp5_ASAP7_75t_R | 26 | 51 | 27 | set aside | set aside | set aside |
| INVx2_ASAP7_75t_L | 20 | 28 | 20 | set aside | set aside | set aside |
| NAND2xp5_ASAP7_75t_L | 18 | 36 | 18 | set aside | set aside | set aside |
| NOR3xp33_ASAP7_75t_L | 19 | 29 | 33 | set aside | set aside | set aside |
| AOI21xp5_ASAP7_75t_L | 14 | 28 | 31 | set aside | set aside | set aside |
| XOR2xp5_ASAP7_75t_L | 23 | 26 | 33 | set aside | set aside | set aside |
| MAJIxp5_ASAP7_75t_L | 19 | 29 | 24 | set aside | set aside | set aside |
| INVx2_ASAP7_75t_SL | 13 | 24 | 20 | set aside | set aside | set aside |
| NAND2xp5_ASAP7_75t_SL | 26 | 21 | 24 | set aside | set aside | set aside |
| NOR3xp33_ASAP7_75t_SL | 17 | 21 | 22 | set aside | set aside | set aside |
| AOI21xp5_ASAP7_75t_SL | 31 | 26 | 31 | set aside | set aside | set aside |
| XOR2xp5_ASAP7_75t_SL | 48 | 23 | 19 | set aside | set aside | set aside |
| MAJIxp5_ASAP7_75t_SL | 20 | 26 | 25 | set aside | set aside | set aside |

## Kit median at 0.70 V

| Input edge | Build | Kit median error (%) | Largest share of the bound (%) |
|---|---|---|---|
| straight ramp | 48fb1fd, from reports/library_0p70v_ramp.md | 2.155 | 37 |
| driver waveform | 0b0e546 | 9.858 | 48 |

## Driver waveforms

![driver waveforms](library_low_waveforms.png)

The waveform of each corner is the input edge of the fifth stage of an INVx2_L fanout-of-four chain, from `config/waveforms.toml`. The 50% point and the 1% point are given from the 10% point in 10-90% times (a straight ramp has 0.5 and -0.11). The departure is each edge's largest distance from the average in share of swing.

| Corner | 10-90% time (ps) | 50% point | 1% point | Departure of rise, fall | Stage delay R, L, SL (ps) | Window at 0 fF R, L, SL (ps) | Steps a window | abstol |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v | 22.103 | 0.393 | -0.187 | 0.029, 0.029 | 19.702, 16.092, 13.981 | 60, 60, 60 | 400.0 | 1e-10 |
| tt_0p55v | 27.247 | 0.374 | -0.198 | 0.035, 0.034 | 30.788, 21.767, 17.17 | 94, 81, 74 | 800.0 | 1e-10 |
| tt_0p45v | 36.894 | 0.365 | -0.208 | 0.040, 0.040 | 55.19, 31.776, 22.029 | 168, 118, 95 | 800.0 | 1e-10 |
| tt_0p40v | 47.361 | 0.362 | -0.214 | 0.041, 0.041 | 88.569, 42.554, 26.516 | 270, 159, 114 | 800.0 | 1e-10 |
| tt_0p35v | 68.345 | 0.359 | -0.221 | 0.040, 0.040 | 177.569, 64.137, 34.088 | 541, 239, 146 | 800.0 | 1e-10 |
| tt_0p30v | 120.089 | 0.356 | -0.224 | 0.035, 0.035 | 503.597, 116.972, 48.502 | 1534, 436, 208 | 800.0 | 1e-10 |
