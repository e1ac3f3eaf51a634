# Timed paths against ngspice

Made by `python3 -m glimmerdelay paths --config config/paths.toml --build build/library` at 0b0e546 with changes to reports/devices.md, reports/dma.md, reports/dma_study.md, tests/test_second.py, verilog/AOI21xp5_ASAP7_75t_L.v, verilog/AOI21xp5_ASAP7_75t_R.v, verilog/AOI21xp5_ASAP7_75t_SL.v, verilog/INVx2_ASAP7_75t_L.v, verilog/INVx2_ASAP7_75t_R.v, verilog/INVx2_ASAP7_75t_SL.v, verilog/MAJIxp5_ASAP7_75t_L.v, verilog/MAJIxp5_ASAP7_75t_R.v, verilog/MAJIxp5_ASAP7_75t_SL.v, verilog/NAND2xp5_ASAP7_75t_L.v, verilog/NAND2xp5_ASAP7_75t_R.v, verilog/NAND2xp5_ASAP7_75t_SL.v, verilog/NOR3xp33_ASAP7_75t_L.v, verilog/NOR3xp33_ASAP7_75t_R.v, verilog/NOR3xp33_ASAP7_75t_SL.v, verilog/XOR2xp5_ASAP7_75t_L.v, verilog/XOR2xp5_ASAP7_75t_R.v, verilog/XOR2xp5_ASAP7_75t_SL.v, on the Liberty of `python3 -m glimmerdelay library --config config/library.toml` (built at 0b0e546), in 161.3 s.

OpenSTA times the worst sensitised path of each output edge on a copy of the library in which every path instance keeps only the timing group that its side inputs make true. That arrival is gated against ngspice on the whole mapped netlist, within 10%. OpenSTA's arrival on the library as written, with the same case analysis, is given beside it as an upper bound.

| Corner | Edge | Transition (ps) | Load (fF) | Stages | OpenSTA (ps) | As written (ps) | ngspice (ps) | Error |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v | rise | 15.58 | 1.3 | 4 | 83.70 | 86.79 | 83.71 | -0.01% |
| tt_0p70v | fall | 15.58 | 1.3 | 4 | 70.18 | 76.31 | 70.12 | +0.09% |
| tt_0p70v | rise | 15.58 | 6.1 | 5 | 117.40 | 118.10 | 117.09 | +0.27% |
| tt_0p70v | fall | 15.58 | 6.1 | 4 | 99.11 | 105.40 | 99.10 | +0.01% |
| tt_0p70v | rise | 44.34 | 1.3 | 4 | 92.09 | 96.31 | 92.10 | -0.01% |
| tt_0p70v | fall | 44.34 | 1.3 | 4 | 77.30 | 84.86 | 77.22 | +0.10% |
| tt_0p70v | rise | 44.34 | 6.1 | 2 | 128.00 | 128.20 | 128.37 | -0.29% |
| tt_0p70v | fall | 44.34 | 6.1 | 4 | 106.20 | 114.00 | 106.20 | -0.00% |
| tt_0p55v | rise | 20.96 | 1.3 | 3 | 169.10 | 174.70 | 170.04 | -0.55% |
| tt_0p55v | fall | 20.96 | 1.3 | 4 | 175.60 | 176.60 | 169.16 | +3.81% |
| tt_0p55v | rise | 20.96 | 6.1 | 3 | 336.50 | 342.30 | 331.62 | +1.47% |
| tt_0p55v | fall | 20.96 | 6.1 | 3 | 260.60 | 267.30 | 252.36 | +3.26% |
| tt_0p55v | rise | 50.37 | 1.3 | 3 | 185.10 | 190.30 | 185.02 | +0.04% |
| tt_0p55v | fall | 50.37 | 1.3 | 4 | 190.00 | 190.90 | 182.64 | +4.03% |
| tt_0p55v | rise | 50.37 | 6.1 | 3 | 352.50 | 358.00 | 346.65 | +1.69% |
| tt_0p55v | fall | 50.37 | 6.1 | 3 | 275.00 | 281.60 | 265.86 | +3.44% |
| tt_0p45v | rise | 23.37 | 1.3 | 3 | 307.10 | 319.80 | 309.88 | -0.90% |
| tt_0p45v | fall | 23.37 | 1.3 | 4 | 320.70 | 322.90 | 306.88 | +4.50% |
| tt_0p45v | rise | 23.37 | 6.1 | 3 | 638.30 | 650.70 | 630.95 | +1.17% |
| tt_0p45v | fall | 23.37 | 6.1 | 3 | 480.80 | 497.80 | 463.31 | +3.78% |
| tt_0p45v | rise | 68.08 | 1.3 | 3 | 336.80 | 348.70 | 337.84 | -0.31% |
| tt_0p45v | fall | 68.08 | 1.3 | 4 | 345.30 | 347.30 | 330.08 | +4.61% |
| tt_0p45v | rise | 68.08 | 6.1 | 3 | 667.90 | 679.60 | 658.98 | +1.35% |
| tt_0p45v | fall | 68.08 | 6.1 | 3 | 505.50 | 522.30 | 486.52 | +3.90% |
| tt_0p40v | rise | 30.8 | 1.3 | 3 | 499.90 | 523.40 | 502.54 | -0.53% |
| tt_0p40v | fall | 30.8 | 1.3 | 4 | 521.50 | 528.30 | 495.13 | +5.33% |
| tt_0p40v | rise | 30.8 | 6.1 | 3 | 1050.00 | 1073.00 | 1036.16 | +1.34% |
| tt_0p40v | fall | 30.8 | 6.1 | 3 | 791.50 | 828.80 | 759.70 | +4.19% |
| tt_0p40v | rise | 89.67 | 1.3 | 3 | 543.10 | 565.20 | 543.14 | -0.01% |
| tt_0p40v | fall | 89.67 | 1.3 | 4 | 555.70 | 562.10 | 527.46 | +5.35% |
| tt_0p40v | rise | 89.67 | 6.1 | 3 | 1093.00 | 1115.00 | 1076.88 | +1.50% |
| tt_0p40v | fall | 89.67 | 6.1 | 3 | 825.80 | 862.80 | 792.05 | +4.26% |
| tt_0p35v | rise | 52.17 | 1.3 | 3 | 1020.00 | 1078.00 | 1012.11 | +0.78% |
| tt_0p35v | fall | 52.17 | 1.3 | 4 | 1070.00 | 1095.00 | 992.33 | +7.83% |
| tt_0p35v | rise | 52.17 | 6.1 | 3 | 2132.00 | 2187.00 | 2080.34 | +2.48% |
| tt_0p35v | fall | 52.17 | 6.1 | 3 | 1660.00 | 1755.00 | 1576.92 | +5.27% |
| tt_0p35v | rise | 128.8 | 1.3 | 3 | 1079.00 | 1135.00 | 1068.03 | +1.03% |
| tt_0p35v | fall | 128.8 | 1.3 | 4 | 1115.00 | 1140.00 | 1035.86 | +7.64% |
| tt_0p35v | rise | 128.8 | 6.1 | 3 | 2192.00 | 2245.00 | 2136.44 | +2.60% |
| tt_0p35v | fall | 128.8 | 6.1 | 3 | 1705.00 | 1800.00 | 1620.50 | +5.21% |
| tt_0p30v | rise | 81.17 | 1.3 | 4 | 2909.00 | 3116.00 | 2745.42 | +5.96% |
| tt_0p30v | fall | 81.17 | 1.3 | 4 | 3089.00 | 3215.00 | 2756.88 | +12.05% |
| tt_0p30v | rise | 81.17 | 6.1 | 3 | 5876.00 | 6069.00 | 5640.30 | +4.18% |
| tt_0p30v | fall | 81.17 | 6.1 | 3 | 4943.00 | 5227.00 | 4658.82 | +6.10% |
| tt_0p30v | rise | 221.3 | 1.3 | 4 | 3014.00 | 3220.00 | 2848.40 | +5.81% |
| tt_0p30v | fall | 221.3 | 1.3 | 4 | 3170.00 | 3296.00 | 2836.79 | +11.75% |
| tt_0p30v | rise | 221.3 | 6.1 | 3 | 5980.00 | 6173.00 | 5743.60 | +4.12% |
| tt_0p30v | fall | 221.3 | 6.1 | 3 | 5024.00 | 5307.00 | 4738.83 | +6.02% |

| Corner | Worst error | Verdict | Cells | Mapping |
|---|---|---|---|---|
| tt_0p70v | -7.36% (chain R rise, no wire) | pass | 46 | 3 AOI21xp5_ASAP7_75t_R, 14 INVx2_ASAP7_75t_L, 1 MAJIxp5_ASAP7_75t_R, 17 NAND2xp5_ASAP7_75t_R, 8 NOR3xp33_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R |
| tt_0p55v | -7.89% (chain R rise, no wire) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p45v | -9.48% (chain SL rise, no wire) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p40v | -10.78% (chain SL rise, no wire) | miss, Liberty set aside | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p35v | -10.61% (chain SL rise, no wire) | miss, Liberty set aside | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p30v | +12.05% (fall at 81.17 ps and 1.3 fF) | miss, Liberty set aside | 34 | 4 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 7 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |

## Chains

Each chain is timed from its first stage's output to its end, with its side inputs held, a wire load on every driven net with a pin and a straight ramp at its start, and gated like the paths above.

| Corner | Chain | Flavour | Edge | Wire (fF) | Start (ps) | Stages | OpenSTA (ps) | As written (ps) | ngspice (ps) | Error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v | chain | R | rise | 0.3 | 20.85 | 12 | 257.79 | 261.19 | 274.35 | -6.03% |
| tt_0p70v | chain | R | fall | 0.3 | 16.86 | 12 | 278.63 | 285.13 | 293.18 | -4.96% |
| tt_0p70v | chain | R | rise | 0 | 20.85 | 12 | 220.79 | 224.69 | 238.32 | -7.36% |
| tt_0p70v | chain | R | fall | 0 | 16.86 | 12 | 238.23 | 244.33 | 254.35 | -6.34% |
| tt_0p70v | chain | L | rise | 0.3 | 18.28 | 12 | 203.42 | 206.02 | 214.12 | -5.00% |
| tt_0p70v | chain | L | fall | 0.3 | 15.23 | 12 | 214.57 | 219.17 | 224.59 | -4.46% |
| tt_0p70v | chain | L | rise | 0 | 18.28 | 12 | 175.44 | 178.44 | 187.08 | -6.22% |
| tt_0p70v | chain | L | fall | 0 | 15.23 | 12 | 185.04 | 189.44 | 196.00 | -5.59% |
| tt_0p70v | chain | SL | rise | 0.3 | 16.85 | 12 | 172.20 | 174.30 | 179.14 | -3.88% |
| tt_0p70v | chain | SL | fall | 0.3 | 14.58 | 12 | 178.03 | 181.83 | 184.50 | -3.51% |
| tt_0p70v | chain | SL | rise | 0 | 16.85 | 12 | 149.82 | 152.22 | 157.49 | -4.87% |
| tt_0p70v | chain | SL | fall | 0 | 14.58 | 12 | 154.69 | 158.39 | 161.88 | -4.44% |
| tt_0p70v | chain_three | R | rise | 0.3 | 20.85 | 6 | 129.49 | 130.89 | 136.22 | -4.94% |
| tt_0p70v | chain_three | R | fall | 0.3 | 16.86 | 6 | 114.53 | 119.43 | 120.95 | -5.30% |
| tt_0p70v | chain_three | R | rise | 0 | 20.85 | 6 | 112.59 | 114.09 | 120.11 | -6.26% |
| tt_0p70v | chain_three | R | fall | 0 | 16.86 | 6 | 100.93 | 105.43 | 107.88 | -6.44% |
| tt_0p55v | chain | R | rise | 0.3 | 30.39 | 12 | 425.32 | 431.32 | 453.12 | -6.14% |
| tt_0p55v | chain | R | fall | 0.3 | 22.91 | 12 | 470.69 | 482.59 | 495.46 | -5.00% |
| tt_0p55v | chain | R | rise | 0 | 30.39 | 12 | 359.79 | 366.99 | 390.60 | -7.89% |
| tt_0p55v | chain | R | fall | 0 | 22.91 | 12 | 397.41 | 408.51 | 426.20 | -6.76% |
| tt_0p55v | chain | L | rise | 0.3 | 23.43 | 12 | 286.54 | 290.84 | 305.95 | -6.34% |
| tt_0p55v | chain | L | fall | 0.3 | 18.04 | 12 | 309.88 | 317.08 | 328.62 | -5.70% |
| tt_0p55v | chain | L | rise | 0 | 23.43 | 12 | 244.63 | 249.53 | 265.41 | -7.83% |
| tt_0p55v | chain | L | fall | 0 | 18.04 | 12 | 264.32 | 271.22 | 284.77 | -7.18% |
| tt_0p55v | chain | SL | rise | 0.3 | 20 | 12 | 215.93 | 219.03 | 229.47 | -5.90% |
| tt_0p55v | chain | SL | fall | 0.3 | 16.19 | 12 | 227.88 | 232.88 | 241.35 | -5.58% |
| tt_0p55v | chain | SL | rise | 0 | 20 | 12 | 185.94 | 189.54 | 200.44 | -7.23% |
| tt_0p55v | chain | SL | fall | 0 | 16.19 | 12 | 196.36 | 201.16 | 210.62 | -6.77% |
| tt_0p55v | chain_three | R | rise | 0.3 | 30.39 | 6 | 215.62 | 218.22 | 227.74 | -5.32% |
| tt_0p55v | chain_three | R | fall | 0.3 | 22.91 | 6 | 188.09 | 196.79 | 198.89 | -5.43% |
| tt_0p55v | chain_three | R | rise | 0 | 30.39 | 6 | 185.19 | 187.89 | 199.24 | -7.05% |
| tt_0p55v | chain_three | R | fall | 0 | 22.91 | 6 | 164.41 | 171.91 | 176.54 | -6.87% |
| tt_0p45v | chain | R | rise | 0.3 | 51.25 | 12 | 790.77 | 801.67 | 842.41 | -6.13% |
| tt_0p45v | chain | R | fall | 0.3 | 37.76 | 12 | 883.07 | 907.37 | 933.99 | -5.45% |
| tt_0p45v | chain | R | rise | 0 | 51.25 | 12 | 660.07 | 673.37 | 721.51 | -8.52% |
| tt_0p45v | chain | R | fall | 0 | 37.76 | 12 | 737.64 | 759.84 | 797.39 | -7.49% |
| tt_0p45v | chain | L | rise | 0.3 | 32.31 | 12 | 430.70 | 437.40 | 465.05 | -7.39% |
| tt_0p45v | chain | L | fall | 0.3 | 23.11 | 12 | 472.17 | 483.47 | 507.19 | -6.90% |
| tt_0p45v | chain | L | rise | 0 | 32.31 | 12 | 364.44 | 372.24 | 400.95 | -9.11% |
| tt_0p45v | chain | L | fall | 0 | 23.11 | 12 | 399.05 | 409.75 | 436.54 | -8.59% |
| tt_0p45v | chain | SL | rise | 0.3 | 24.51 | 12 | 281.14 | 285.55 | 305.49 | -7.97% |
| tt_0p45v | chain | SL | fall | 0.3 | 18.6 | 12 | 300.83 | 307.33 | 326.10 | -7.75% |
| tt_0p45v | chain | SL | rise | 0 | 24.51 | 12 | 240.22 | 245.42 | 265.39 | -9.48% |
| tt_0p45v | chain | SL | fall | 0 | 18.6 | 12 | 257.38 | 263.68 | 283.07 | -9.08% |
| tt_0p45v | chain_three | R | rise | 0.3 | 51.25 | 6 | 402.07 | 406.87 | 427.15 | -5.87% |
| tt_0p45v | chain_three | R | fall | 0.3 | 37.76 | 6 | 350.17 | 366.87 | 371.16 | -5.65% |
| tt_0p45v | chain_three | R | rise | 0 | 51.25 | 6 | 341.97 | 346.87 | 371.41 | -7.93% |
| tt_0p45v | chain_three | R | fall | 0 | 37.76 | 6 | 303.74 | 317.84 | 327.37 | -7.22% |
| tt_0p40v | chain | R | rise | 0.3 | 79.75 | 12 | 1296.57 | 1314.57 | 1374.24 | -5.65% |
| tt_0p40v | chain | R | fall | 0.3 | 60.97 | 12 | 1450.70 | 1494.70 | 1530.94 | -5.24% |
| tt_0p40v | chain | R | rise | 0 | 79.75 | 12 | 1074.33 | 1096.33 | 1172.56 | -8.38% |
| tt_0p40v | chain | R | fall | 0 | 60.97 | 12 | 1203.64 | 1241.64 | 1301.96 | -7.55% |
| tt_0p40v | chain | L | rise | 0.3 | 42.42 | 12 | 587.30 | 596.50 | 635.62 | -7.60% |
| tt_0p40v | chain | L | fall | 0.3 | 29.32 | 12 | 646.00 | 662.00 | 698.26 | -7.48% |
| tt_0p40v | chain | L | rise | 0 | 42.42 | 12 | 493.52 | 504.32 | 546.05 | -9.62% |
| tt_0p40v | chain | L | fall | 0 | 29.32 | 12 | 543.16 | 557.96 | 598.46 | -9.24% |
| tt_0p40v | chain | SL | rise | 0.3 | 28.68 | 12 | 341.00 | 346.30 | 375.49 | -9.19% |
| tt_0p40v | chain | SL | fall | 0.3 | 20.84 | 12 | 367.31 | 375.11 | 403.75 | -9.03% |
| tt_0p40v | chain | SL | rise | 0 | 28.68 | 12 | 290.10 | 296.70 | 325.14 | -10.78% |
| tt_0p40v | chain | SL | fall | 0 | 20.84 | 12 | 313.08 | 320.58 | 349.30 | -10.37% |
| tt_0p40v | chain_three | R | rise | 0.3 | 79.75 | 6 | 659.07 | 667.27 | 698.78 | -5.68% |
| tt_0p40v | chain_three | R | fall | 0.3 | 60.97 | 6 | 578.60 | 608.40 | 610.45 | -5.22% |
| tt_0p40v | chain_three | R | rise | 0 | 79.75 | 6 | 556.93 | 565.43 | 605.75 | -8.06% |
| tt_0p40v | chain_three | R | fall | 0 | 60.97 | 6 | 498.34 | 522.64 | 536.08 | -7.04% |
| tt_0p35v | chain | R | rise | 0.3 | 157.5 | 12 | 2691.40 | 2724.40 | 2789.37 | -3.51% |
| tt_0p35v | chain | R | fall | 0.3 | 136.4 | 12 | 2995.90 | 3094.90 | 3107.57 | -3.59% |
| tt_0p35v | chain | R | rise | 0 | 157.5 | 12 | 2207.30 | 2253.30 | 2369.21 | -6.83% |
| tt_0p35v | chain | R | fall | 0 | 136.4 | 12 | 2464.99 | 2549.99 | 2632.94 | -6.38% |
| tt_0p35v | chain | L | rise | 0.3 | 64.54 | 12 | 914.11 | 928.81 | 976.89 | -6.43% |
| tt_0p35v | chain | L | fall | 0.3 | 43.86 | 12 | 1007.70 | 1033.70 | 1079.98 | -6.69% |
| tt_0p35v | chain | L | rise | 0 | 64.54 | 12 | 762.54 | 780.64 | 835.93 | -8.78% |
| tt_0p35v | chain | L | fall | 0 | 43.86 | 12 | 840.56 | 865.46 | 921.38 | -8.77% |
| tt_0p35v | chain | SL | rise | 0.3 | 37.05 | 12 | 450.00 | 457.90 | 493.44 | -8.80% |
| tt_0p35v | chain | SL | fall | 0.3 | 25.74 | 12 | 486.77 | 498.17 | 534.24 | -8.88% |
| tt_0p35v | chain | SL | rise | 0 | 37.05 | 12 | 380.53 | 390.13 | 425.69 | -10.61% |
| tt_0p35v | chain | SL | fall | 0 | 25.74 | 12 | 412.22 | 422.72 | 460.34 | -10.45% |
| tt_0p35v | chain_three | R | rise | 0.3 | 157.5 | 6 | 1358.40 | 1375.40 | 1415.83 | -4.06% |
| tt_0p35v | chain_three | R | fall | 0.3 | 136.4 | 6 | 1218.90 | 1292.90 | 1259.55 | -3.23% |
| tt_0p35v | chain_three | R | rise | 0 | 157.5 | 6 | 1142.30 | 1160.30 | 1224.08 | -6.68% |
| tt_0p35v | chain_three | R | fall | 0 | 136.4 | 6 | 1039.99 | 1099.99 | 1099.45 | -5.41% |
| tt_0p30v | chain | R | rise | 0.3 | 436.6 | 12 | 7935.60 | 8043.60 | 7947.14 | -0.15% |
| tt_0p30v | chain | R | fall | 0.3 | 476.7 | 12 | 8711.20 | 9073.20 | 8780.35 | -0.79% |
| tt_0p30v | chain | R | rise | 0 | 436.6 | 12 | 6452.70 | 6584.70 | 6719.22 | -3.97% |
| tt_0p30v | chain | R | fall | 0 | 476.7 | 12 | 7124.00 | 7433.00 | 7417.54 | -3.96% |
| tt_0p30v | chain | L | rise | 0.3 | 122.7 | 12 | 1746.17 | 1776.17 | 1811.06 | -3.58% |
| tt_0p30v | chain | L | fall | 0.3 | 87.24 | 12 | 1912.49 | 1971.49 | 2008.75 | -4.79% |
| tt_0p30v | chain | L | rise | 0 | 122.7 | 12 | 1444.64 | 1484.64 | 1543.07 | -6.38% |
| tt_0p30v | chain | L | fall | 0 | 87.24 | 12 | 1585.21 | 1638.21 | 1706.16 | -7.09% |
| tt_0p30v | chain | SL | rise | 0.3 | 54.73 | 12 | 667.13 | 679.23 | 717.44 | -7.01% |
| tt_0p30v | chain | SL | fall | 0.3 | 36.67 | 12 | 719.26 | 738.16 | 781.26 | -7.94% |
| tt_0p30v | chain | SL | rise | 0 | 54.73 | 12 | 559.26 | 575.36 | 616.33 | -9.26% |
| tt_0p30v | chain | SL | fall | 0 | 36.67 | 12 | 605.61 | 622.41 | 670.06 | -9.62% |
| tt_0p30v | chain_three | R | rise | 0.3 | 436.6 | 6 | 3928.60 | 3986.60 | 3984.78 | -1.41% |
| tt_0p30v | chain_three | R | fall | 0.3 | 476.7 | 6 | 3692.20 | 3977.20 | 3684.39 | +0.21% |
| tt_0p30v | chain_three | R | rise | 0 | 436.6 | 6 | 3298.70 | 3357.70 | 3442.32 | -4.17% |
| tt_0p30v | chain_three | R | fall | 0 | 476.7 | 6 | 3118.00 | 3354.00 | 3193.18 | -2.35% |

## tt_0p70v, worst case: rise at 44.34 ps and 6.1 fF

Path from vote[0] (rise) to alarm (rise), with level[0]=0 level[1]=0 level[2]=0 vote[1]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 128.00 ps and those of ngspice to 128.37 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u0 | MAJIxp5_ASAP7_75t_R | B | A=0 C=1 | 35.45 | 35.60 | -0.15 |
| u30 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 92.55 | 92.77 | -0.22 |

## tt_0p70v, worst chain case: chain R rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 220.79 ps and those of ngspice to 238.32 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_R | A | B=1 | 11.11 | 10.15 | +0.96 |
| s3 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 13.85 | 15.12 | -1.27 |
| s4 | AOI21xp5_ASAP7_75t_R | A1 | A2=1 B=0 | 19.58 | 19.92 | -0.34 |
| s5 | XOR2xp5_ASAP7_75t_R | A | B=0 | 29.62 | 31.13 | -1.51 |
| s6 | MAJIxp5_ASAP7_75t_R | A | B=1 C=0 | 19.43 | 21.52 | -2.09 |
| s7 | INVx2_ASAP7_75t_R | A | none | 25.50 | 28.35 | -2.85 |
| s8 | XOR2xp5_ASAP7_75t_R | B | A=1 | 20.60 | 26.39 | -5.79 |
| s9 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 20.90 | 21.86 | -0.96 |
| s10 | MAJIxp5_ASAP7_75t_R | C | A=0 B=1 | 18.10 | 19.08 | -0.98 |
| s11 | NAND2xp5_ASAP7_75t_R | B | A=1 | 14.60 | 15.40 | -0.80 |
| s12 | NOR3xp33_ASAP7_75t_R | C | A=0 B=0 | 17.10 | 19.02 | -1.92 |
| s13 | INVx2_ASAP7_75t_R | A | none | 10.40 | 10.36 | +0.04 |

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p55v, worst case: fall at 50.37 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 190.00 ps and those of ngspice to 182.64 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 69.60 | 70.64 | -1.04 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 64.40 | 58.58 | +5.82 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 30.20 | 29.07 | +1.13 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 25.80 | 24.35 | +1.45 |

## tt_0p55v, worst chain case: chain R rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 359.79 ps and those of ngspice to 390.60 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_R | A | B=1 | 16.92 | 15.18 | +1.74 |
| s3 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 21.58 | 23.88 | -2.30 |
| s4 | AOI21xp5_ASAP7_75t_R | A1 | A2=1 B=0 | 31.87 | 32.45 | -0.58 |
| s5 | XOR2xp5_ASAP7_75t_R | A | B=0 | 50.02 | 53.02 | -3.00 |
| s6 | MAJIxp5_ASAP7_75t_R | A | B=1 C=0 | 31.70 | 35.23 | -3.53 |
| s7 | INVx2_ASAP7_75t_R | A | none | 40.50 | 44.86 | -4.36 |
| s8 | XOR2xp5_ASAP7_75t_R | B | A=1 | 34.40 | 44.59 | -10.19 |
| s9 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 34.20 | 35.73 | -1.53 |
| s10 | MAJIxp5_ASAP7_75t_R | C | A=0 B=1 | 31.10 | 33.16 | -2.06 |
| s11 | NAND2xp5_ASAP7_75t_R | B | A=1 | 23.80 | 25.12 | -1.32 |
| s12 | NOR3xp33_ASAP7_75t_R | C | A=0 B=0 | 26.20 | 29.51 | -3.31 |
| s13 | INVx2_ASAP7_75t_R | A | none | 17.50 | 17.86 | -0.36 |

False paths passed over at tt_0p55v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p45v, worst case: fall at 68.08 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 345.30 ps and those of ngspice to 330.08 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 117.40 | 119.04 | -1.64 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 121.70 | 110.07 | +11.63 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 58.70 | 56.34 | +2.36 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 47.50 | 44.63 | +2.87 |

## tt_0p45v, worst chain case: chain SL rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 240.22 ps and those of ngspice to 265.39 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 12.62 | 11.82 | +0.80 |
| s3 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 14.63 | 16.56 | -1.93 |
| s4 | AOI21xp5_ASAP7_75t_SL | A1 | A2=1 B=0 | 22.09 | 22.99 | -0.90 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 32.32 | 34.83 | -2.51 |
| s6 | MAJIxp5_ASAP7_75t_SL | A | B=1 C=0 | 20.76 | 23.66 | -2.89 |
| s7 | INVx2_ASAP7_75t_SL | A | none | 28.80 | 32.87 | -4.07 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 20.80 | 27.28 | -6.48 |
| s9 | AOI21xp5_ASAP7_75t_SL | B | A1=0 A2=1 | 24.20 | 25.45 | -1.25 |
| s10 | MAJIxp5_ASAP7_75t_SL | C | A=0 B=1 | 18.30 | 20.02 | -1.72 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 16.70 | 17.82 | -1.12 |
| s12 | NOR3xp33_ASAP7_75t_SL | C | A=0 B=0 | 18.30 | 20.63 | -2.33 |
| s13 | INVx2_ASAP7_75t_SL | A | none | 10.70 | 11.48 | -0.78 |

False paths passed over at tt_0p45v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p40v, worst case: fall at 89.67 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 555.70 ps and those of ngspice to 527.46 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 176.30 | 178.68 | -2.38 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 201.30 | 181.13 | +20.17 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 98.20 | 94.09 | +4.11 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 79.90 | 73.57 | +6.33 |

## tt_0p40v, worst chain case: chain SL rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 290.10 ps and those of ngspice to 325.14 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 15.15 | 14.16 | +0.99 |
| s3 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 17.43 | 20.06 | -2.63 |
| s4 | AOI21xp5_ASAP7_75t_SL | A1 | A2=1 B=0 | 26.79 | 28.09 | -1.30 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 39.53 | 43.27 | -3.73 |
| s6 | MAJIxp5_ASAP7_75t_SL | A | B=1 C=0 | 24.80 | 28.76 | -3.96 |
| s7 | INVx2_ASAP7_75t_SL | A | none | 34.60 | 39.55 | -4.95 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 25.10 | 34.09 | -8.99 |
| s9 | AOI21xp5_ASAP7_75t_SL | B | A1=0 A2=1 | 29.30 | 30.92 | -1.62 |
| s10 | MAJIxp5_ASAP7_75t_SL | C | A=0 B=1 | 22.40 | 25.35 | -2.95 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 20.30 | 21.77 | -1.47 |
| s12 | NOR3xp33_ASAP7_75t_SL | C | A=0 B=0 | 21.70 | 24.81 | -3.11 |
| s13 | INVx2_ASAP7_75t_SL | A | none | 13.00 | 14.31 | -1.31 |

False paths passed over at tt_0p40v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p35v, worst case: fall at 52.17 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 1070.00 ps and those of ngspice to 992.33 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 265.80 | 269.77 | -3.97 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 415.20 | 369.19 | +46.01 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 212.50 | 198.49 | +14.01 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 176.50 | 154.88 | +21.62 |

## tt_0p35v, worst chain case: chain SL rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 380.53 ps and those of ngspice to 425.69 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 19.75 | 18.10 | +1.65 |
| s3 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 22.56 | 26.03 | -3.47 |
| s4 | AOI21xp5_ASAP7_75t_SL | A1 | A2=1 B=0 | 34.79 | 36.51 | -1.72 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 52.33 | 57.49 | -5.16 |
| s6 | MAJIxp5_ASAP7_75t_SL | A | B=1 C=0 | 32.40 | 37.50 | -5.10 |
| s7 | INVx2_ASAP7_75t_SL | A | none | 44.90 | 50.81 | -5.91 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 33.00 | 45.41 | -12.41 |
| s9 | AOI21xp5_ASAP7_75t_SL | B | A1=0 A2=1 | 38.50 | 40.12 | -1.62 |
| s10 | MAJIxp5_ASAP7_75t_SL | C | A=0 B=1 | 30.10 | 34.32 | -4.22 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 26.70 | 28.40 | -1.70 |
| s12 | NOR3xp33_ASAP7_75t_SL | C | A=0 B=0 | 28.10 | 31.92 | -3.82 |
| s13 | INVx2_ASAP7_75t_SL | A | none | 17.40 | 19.08 | -1.68 |

False paths passed over at tt_0p35v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p30v, worst case: fall at 81.17 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 3089.00 ps and those of ngspice to 2756.88 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 633.60 | 643.53 | -9.93 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 1196.40 | 1040.96 | +155.44 |
| u28 | NAND2xp5_ASAP7_75t_R | B | A=1 | 661.00 | 599.72 | +61.28 |
| u29 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 598.00 | 472.67 | +125.33 |

## tt_0p30v, worst chain case: chain SL fall, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 605.61 ps and those of ngspice to 670.06 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 24.50 | 22.06 | +2.44 |
| s3 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 55.76 | 59.45 | -3.69 |
| s4 | AOI21xp5_ASAP7_75t_SL | A1 | A2=1 B=0 | 53.55 | 62.93 | -9.38 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 68.70 | 70.73 | -2.03 |
| s6 | MAJIxp5_ASAP7_75t_SL | A | B=1 C=0 | 53.30 | 54.61 | -1.31 |
| s7 | INVx2_ASAP7_75t_SL | A | none | 60.30 | 69.96 | -9.66 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 52.30 | 60.90 | -8.60 |
| s9 | AOI21xp5_ASAP7_75t_SL | B | A1=0 A2=1 | 45.10 | 51.20 | -6.10 |
| s10 | MAJIxp5_ASAP7_75t_SL | C | A=0 B=1 | 51.60 | 53.96 | -2.36 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 36.30 | 41.50 | -5.20 |
| s12 | NOR3xp33_ASAP7_75t_SL | C | A=0 B=0 | 73.80 | 78.43 | -4.63 |
| s13 | INVx2_ASAP7_75t_SL | A | none | 30.40 | 44.32 | -13.92 |

False paths passed over at tt_0p30v: vote[0] u2/A1 u2/Y u3/B u3/Y u28/B u28/Y u29/B u29/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u33/A u33/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u28/B u28/Y u29/B u29/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u33/A u33/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.
