# Timed paths against ngspice

Made by `python3 -m glimmerdelay paths --config config/paths.toml --build build/library` at 8de3409, on the Liberty of `python3 -m glimmerdelay library --config config/library.toml` (built at 0220ddb), in 500.2 s.

OpenSTA times the worst sensitised path of each output edge on a copy of the library in which every path instance keeps only the timing group that its side inputs make true. That arrival is gated against ngspice on the whole mapped netlist, within 10%. OpenSTA's arrival on the library as written, with the same case analysis, is given beside it as an upper bound.

| Corner | Edge | Transition (ps) | Load (fF) | Stages | OpenSTA (ps) | As written (ps) | ngspice (ps) | Error |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v | rise | 16.41 | 1.3 | 3 | 104.00 | 107.00 | 102.37 | +1.59% |
| tt_0p70v | fall | 16.41 | 1.3 | 4 | 105.90 | 106.20 | 102.11 | +3.71% |
| tt_0p70v | rise | 16.41 | 6.1 | 3 | 192.40 | 195.60 | 191.82 | +0.30% |
| tt_0p70v | fall | 16.41 | 6.1 | 3 | 155.80 | 157.50 | 153.00 | +1.83% |
| tt_0p70v | rise | 41.51 | 1.3 | 3 | 113.30 | 116.00 | 110.67 | +2.38% |
| tt_0p70v | fall | 41.51 | 1.3 | 4 | 114.50 | 114.90 | 110.10 | +4.00% |
| tt_0p70v | rise | 41.51 | 6.1 | 3 | 201.70 | 204.80 | 200.15 | +0.78% |
| tt_0p70v | fall | 41.51 | 6.1 | 3 | 164.70 | 166.30 | 161.01 | +2.29% |
| tt_0p55v | rise | 21.71 | 1.3 | 3 | 170.70 | 176.80 | 168.64 | +1.22% |
| tt_0p55v | fall | 21.71 | 1.3 | 4 | 176.30 | 177.00 | 167.86 | +5.03% |
| tt_0p55v | rise | 21.71 | 6.1 | 3 | 329.40 | 335.60 | 330.23 | -0.25% |
| tt_0p55v | fall | 21.71 | 6.1 | 3 | 257.20 | 262.10 | 251.05 | +2.45% |
| tt_0p55v | rise | 52.66 | 1.3 | 3 | 185.80 | 191.60 | 182.31 | +1.92% |
| tt_0p55v | fall | 52.66 | 1.3 | 4 | 189.50 | 190.10 | 179.88 | +5.35% |
| tt_0p55v | rise | 52.66 | 6.1 | 3 | 344.60 | 350.50 | 343.94 | +0.19% |
| tt_0p55v | fall | 52.66 | 6.1 | 3 | 270.60 | 275.30 | 263.09 | +2.86% |
| tt_0p45v | rise | 23.79 | 1.3 | 3 | 310.70 | 324.10 | 307.86 | +0.92% |
| tt_0p45v | fall | 23.79 | 1.3 | 4 | 324.30 | 325.70 | 305.18 | +6.26% |
| tt_0p45v | rise | 23.79 | 6.1 | 3 | 626.20 | 639.50 | 628.93 | -0.43% |
| tt_0p45v | fall | 23.79 | 6.1 | 3 | 476.20 | 489.90 | 461.61 | +3.16% |
| tt_0p45v | rise | 70.3 | 1.3 | 3 | 338.20 | 350.80 | 332.89 | +1.60% |
| tt_0p45v | fall | 70.3 | 1.3 | 4 | 346.40 | 347.70 | 325.58 | +6.39% |
| tt_0p45v | rise | 70.3 | 6.1 | 3 | 653.60 | 666.20 | 654.04 | -0.07% |
| tt_0p45v | fall | 70.3 | 6.1 | 3 | 498.50 | 512.00 | 482.03 | +3.42% |
| tt_0p40v | rise | 29.44 | 1.3 | 3 | 503.20 | 527.60 | 498.37 | +0.97% |
| tt_0p40v | fall | 29.44 | 1.3 | 4 | 524.10 | 527.90 | 491.90 | +6.55% |
| tt_0p40v | rise | 29.44 | 6.1 | 3 | 1028.00 | 1052.00 | 1031.97 | -0.38% |
| tt_0p40v | fall | 29.44 | 6.1 | 3 | 780.70 | 810.50 | 756.47 | +3.20% |
| tt_0p40v | rise | 108 | 1.3 | 4 | 553.80 | 576.90 | 533.72 | +3.76% |
| tt_0p40v | fall | 108 | 1.3 | 4 | 563.20 | 566.50 | 528.43 | +6.58% |
| tt_0p40v | rise | 108 | 6.1 | 3 | 1077.00 | 1100.00 | 1078.02 | -0.09% |
| tt_0p40v | fall | 108 | 6.1 | 3 | 820.00 | 849.40 | 793.03 | +3.40% |
| tt_0p35v | rise | 49.17 | 1.3 | 4 | 1020.00 | 1077.00 | 983.15 | +3.75% |
| tt_0p35v | fall | 49.17 | 1.3 | 4 | 1049.00 | 1068.00 | 986.64 | +6.32% |
| tt_0p35v | rise | 49.17 | 6.1 | 3 | 2066.00 | 2120.00 | 2072.64 | -0.32% |
| tt_0p35v | fall | 49.17 | 6.1 | 3 | 1614.00 | 1695.00 | 1571.22 | +2.72% |
| tt_0p35v | rise | 125 | 1.3 | 4 | 1069.00 | 1125.00 | 1030.03 | +3.78% |
| tt_0p35v | fall | 125 | 1.3 | 4 | 1087.00 | 1106.00 | 1023.53 | +6.20% |
| tt_0p35v | rise | 125 | 6.1 | 3 | 2115.00 | 2168.00 | 2119.69 | -0.22% |
| tt_0p35v | fall | 125 | 6.1 | 3 | 1652.00 | 1733.00 | 1608.15 | +2.73% |
| tt_0p30v | rise | 85.68 | 1.3 | 4 | 2845.00 | 3033.00 | 2735.60 | +4.00% |
| tt_0p30v | fall | 85.68 | 1.3 | 4 | 2902.00 | 3010.00 | 2753.11 | +5.41% |
| tt_0p30v | rise | 85.68 | 6.1 | 3 | 5635.00 | 5815.00 | 5634.02 | +0.02% |
| tt_0p30v | fall | 85.68 | 6.1 | 3 | 4734.00 | 5010.00 | 4654.97 | +1.70% |
| tt_0p30v | rise | 247.8 | 1.3 | 4 | 2948.00 | 3135.00 | 2836.61 | +3.93% |
| tt_0p30v | fall | 247.8 | 1.3 | 4 | 2983.00 | 3090.00 | 2833.41 | +5.28% |
| tt_0p30v | rise | 247.8 | 6.1 | 3 | 5737.00 | 5916.00 | 5735.34 | +0.03% |
| tt_0p30v | fall | 247.8 | 6.1 | 3 | 4815.00 | 5091.00 | 4735.37 | +1.68% |

| Corner | Worst error | Verdict | Cells | Mapping |
|---|---|---|---|---|
| tt_0p70v | +4.00% (fall at 41.51 ps and 1.3 fF) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p55v | +5.35% (fall at 52.66 ps and 1.3 fF) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p45v | +6.39% (fall at 70.3 ps and 1.3 fF) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p40v | +6.58% (fall at 108 ps and 1.3 fF) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p35v | -7.35% (chain_mixed R/SL/L fall, no wire) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p30v | -8.39% (chain_mixed R/SL/L fall, no wire) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |

## Chains

Each chain is timed from its first stage's output to its end, with its side inputs held, a wire load on every driven net with a pin and a straight ramp at its start, and gated like the paths above.

| Corner | Chain | Flavour | Edge | Wire (fF) | Start (ps) | Stages | OpenSTA (ps) | As written (ps) | ngspice (ps) | Error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v | chain | R | rise | 0.3 | 22.1 | 12 | 266.36 | 269.36 | 274.40 | -2.93% |
| tt_0p70v | chain | R | fall | 0.3 | 17.81 | 12 | 287.69 | 293.79 | 293.23 | -1.89% |
| tt_0p70v | chain | R | rise | 0 | 22.1 | 12 | 231.17 | 234.57 | 238.37 | -3.02% |
| tt_0p70v | chain | R | fall | 0 | 17.81 | 12 | 250.02 | 255.82 | 254.40 | -1.72% |
| tt_0p70v | chain | L | rise | 0.3 | 19.46 | 12 | 207.95 | 209.95 | 214.16 | -2.90% |
| tt_0p70v | chain | L | fall | 0.3 | 15.97 | 12 | 220.34 | 224.54 | 224.61 | -1.90% |
| tt_0p70v | chain | L | rise | 0 | 19.46 | 12 | 181.70 | 184.00 | 187.11 | -2.89% |
| tt_0p70v | chain | L | fall | 0 | 15.97 | 12 | 192.90 | 196.70 | 196.02 | -1.59% |
| tt_0p70v | chain | SL | rise | 0.3 | 17.83 | 12 | 173.91 | 175.41 | 179.17 | -2.94% |
| tt_0p70v | chain | SL | fall | 0.3 | 15.04 | 12 | 181.10 | 184.21 | 184.50 | -1.84% |
| tt_0p70v | chain | SL | rise | 0 | 17.83 | 12 | 153.04 | 154.64 | 157.51 | -2.84% |
| tt_0p70v | chain | SL | fall | 0 | 15.04 | 12 | 159.44 | 162.34 | 161.88 | -1.51% |
| tt_0p70v | chain_three | R | rise | 0.3 | 22.1 | 6 | 133.16 | 134.36 | 136.28 | -2.29% |
| tt_0p70v | chain_three | R | fall | 0.3 | 17.81 | 6 | 118.08 | 122.89 | 120.99 | -2.40% |
| tt_0p70v | chain_three | R | rise | 0 | 22.1 | 6 | 117.57 | 118.97 | 120.17 | -2.16% |
| tt_0p70v | chain_three | R | fall | 0 | 17.81 | 6 | 105.42 | 109.92 | 107.92 | -2.32% |
| tt_0p70v | chain_mixed | R/SL/L | rise | 0.3 | 22.1 | 12 | 214.93 | 217.83 | 221.91 | -3.15% |
| tt_0p70v | chain_mixed | R/SL/L | fall | 0.3 | 17.81 | 12 | 228.28 | 233.68 | 233.78 | -2.35% |
| tt_0p70v | chain_mixed | R/SL/L | rise | 0 | 22.1 | 12 | 188.24 | 191.54 | 194.44 | -3.19% |
| tt_0p70v | chain_mixed | R/SL/L | fall | 0 | 17.81 | 12 | 199.52 | 204.62 | 203.90 | -2.15% |
| tt_0p55v | chain | R | rise | 0.3 | 31.28 | 12 | 439.76 | 445.06 | 453.17 | -2.96% |
| tt_0p55v | chain | R | fall | 0.3 | 23.52 | 12 | 486.69 | 497.79 | 495.49 | -1.78% |
| tt_0p55v | chain | R | rise | 0 | 31.28 | 12 | 377.78 | 384.08 | 390.64 | -3.29% |
| tt_0p55v | chain | R | fall | 0 | 23.52 | 12 | 418.97 | 429.17 | 426.24 | -1.71% |
| tt_0p55v | chain | L | rise | 0.3 | 24.61 | 12 | 295.68 | 299.18 | 306.01 | -3.37% |
| tt_0p55v | chain | L | fall | 0.3 | 18.79 | 12 | 321.43 | 328.13 | 328.67 | -2.20% |
| tt_0p55v | chain | L | rise | 0 | 24.61 | 12 | 256.08 | 259.98 | 265.46 | -3.53% |
| tt_0p55v | chain | L | fall | 0 | 18.79 | 12 | 278.96 | 285.06 | 284.80 | -2.05% |
| tt_0p55v | chain | SL | rise | 0.3 | 21.03 | 12 | 221.93 | 224.23 | 229.51 | -3.30% |
| tt_0p55v | chain | SL | fall | 0.3 | 16.63 | 12 | 236.00 | 240.40 | 241.36 | -2.22% |
| tt_0p55v | chain | SL | rise | 0 | 21.03 | 12 | 193.72 | 196.32 | 200.47 | -3.37% |
| tt_0p55v | chain | SL | fall | 0 | 16.63 | 12 | 206.41 | 210.51 | 210.63 | -2.00% |
| tt_0p55v | chain_three | R | rise | 0.3 | 31.28 | 6 | 222.66 | 224.96 | 227.79 | -2.25% |
| tt_0p55v | chain_three | R | fall | 0.3 | 23.52 | 6 | 194.19 | 203.19 | 198.92 | -2.38% |
| tt_0p55v | chain_three | R | rise | 0 | 31.28 | 6 | 194.58 | 197.08 | 199.28 | -2.36% |
| tt_0p55v | chain_three | R | fall | 0 | 23.52 | 6 | 172.17 | 180.17 | 176.58 | -2.50% |
| tt_0p55v | chain_mixed | R/SL/L | rise | 0.3 | 31.28 | 12 | 311.83 | 317.43 | 324.55 | -3.92% |
| tt_0p55v | chain_mixed | R/SL/L | fall | 0.3 | 23.52 | 12 | 340.20 | 349.40 | 351.05 | -3.09% |
| tt_0p55v | chain_mixed | R/SL/L | rise | 0 | 31.28 | 12 | 271.05 | 277.55 | 282.97 | -4.21% |
| tt_0p55v | chain_mixed | R/SL/L | fall | 0 | 23.52 | 12 | 294.98 | 303.68 | 304.25 | -3.05% |
| tt_0p45v | chain | R | rise | 0.3 | 51.86 | 12 | 817.45 | 826.95 | 842.44 | -2.97% |
| tt_0p45v | chain | R | fall | 0.3 | 37.75 | 12 | 916.37 | 938.07 | 933.98 | -1.89% |
| tt_0p45v | chain | R | rise | 0 | 51.86 | 12 | 695.48 | 706.98 | 721.54 | -3.61% |
| tt_0p45v | chain | R | fall | 0 | 37.75 | 12 | 780.54 | 800.74 | 797.38 | -2.11% |
| tt_0p45v | chain | L | rise | 0.3 | 33.5 | 12 | 448.01 | 453.61 | 465.11 | -3.68% |
| tt_0p45v | chain | L | fall | 0.3 | 23.82 | 12 | 495.58 | 506.08 | 507.23 | -2.30% |
| tt_0p45v | chain | L | rise | 0 | 33.5 | 12 | 384.98 | 391.38 | 401.01 | -4.00% |
| tt_0p45v | chain | L | fall | 0 | 23.82 | 12 | 426.83 | 436.33 | 436.59 | -2.24% |
| tt_0p45v | chain | SL | rise | 0.3 | 25.67 | 12 | 294.18 | 297.58 | 305.55 | -3.72% |
| tt_0p45v | chain | SL | fall | 0.3 | 19.1 | 12 | 317.94 | 324.14 | 326.12 | -2.51% |
| tt_0p45v | chain | SL | rise | 0 | 25.67 | 12 | 255.19 | 258.99 | 265.44 | -3.86% |
| tt_0p45v | chain | SL | fall | 0 | 19.1 | 12 | 276.50 | 282.20 | 283.10 | -2.33% |
| tt_0p45v | chain_three | R | rise | 0.3 | 51.86 | 6 | 417.05 | 421.05 | 427.18 | -2.37% |
| tt_0p45v | chain_three | R | fall | 0.3 | 37.75 | 6 | 361.57 | 379.37 | 371.16 | -2.58% |
| tt_0p45v | chain_three | R | rise | 0 | 51.86 | 6 | 361.18 | 365.58 | 371.44 | -2.76% |
| tt_0p45v | chain_three | R | fall | 0 | 37.75 | 6 | 318.64 | 333.54 | 327.37 | -2.67% |
| tt_0p45v | chain_mixed | R/SL/L | rise | 0.3 | 51.86 | 12 | 494.79 | 507.79 | 519.70 | -4.79% |
| tt_0p45v | chain_mixed | R/SL/L | fall | 0.3 | 37.75 | 12 | 546.73 | 563.73 | 571.45 | -4.33% |
| tt_0p45v | chain_mixed | R/SL/L | rise | 0 | 51.86 | 12 | 427.72 | 442.82 | 452.05 | -5.38% |
| tt_0p45v | chain_mixed | R/SL/L | fall | 0 | 37.75 | 12 | 471.30 | 487.40 | 493.24 | -4.45% |
| tt_0p40v | chain | R | rise | 0.3 | 79.54 | 12 | 1333.24 | 1347.24 | 1374.24 | -2.98% |
| tt_0p40v | chain | R | fall | 0.3 | 59.99 | 12 | 1498.95 | 1536.95 | 1530.95 | -2.09% |
| tt_0p40v | chain | R | rise | 0 | 79.54 | 12 | 1127.78 | 1145.78 | 1172.55 | -3.82% |
| tt_0p40v | chain | R | fall | 0 | 59.99 | 12 | 1269.68 | 1304.68 | 1301.93 | -2.48% |
| tt_0p40v | chain | L | rise | 0.3 | 43.34 | 12 | 611.07 | 618.67 | 635.67 | -3.87% |
| tt_0p40v | chain | L | fall | 0.3 | 29.69 | 12 | 681.19 | 695.59 | 698.27 | -2.45% |
| tt_0p40v | chain | L | rise | 0 | 43.34 | 12 | 522.46 | 531.46 | 546.10 | -4.33% |
| tt_0p40v | chain | L | fall | 0 | 29.69 | 12 | 583.19 | 596.49 | 598.47 | -2.55% |
| tt_0p40v | chain | SL | rise | 0.3 | 29.86 | 12 | 360.45 | 364.85 | 375.55 | -4.02% |
| tt_0p40v | chain | SL | fall | 0.3 | 21.36 | 12 | 393.00 | 400.80 | 403.79 | -2.67% |
| tt_0p40v | chain | SL | rise | 0 | 29.86 | 12 | 311.34 | 316.34 | 325.20 | -4.26% |
| tt_0p40v | chain | SL | fall | 0 | 21.36 | 12 | 340.25 | 347.35 | 349.33 | -2.60% |
| tt_0p40v | chain_three | R | rise | 0.3 | 79.54 | 6 | 680.44 | 686.64 | 698.77 | -2.62% |
| tt_0p40v | chain_three | R | fall | 0.3 | 59.99 | 6 | 594.75 | 625.05 | 610.46 | -2.57% |
| tt_0p40v | chain_three | R | rise | 0 | 79.54 | 6 | 586.18 | 592.98 | 605.74 | -3.23% |
| tt_0p40v | chain_three | R | fall | 0 | 59.99 | 6 | 521.18 | 546.38 | 536.06 | -2.78% |
| tt_0p40v | chain_mixed | R/SL/L | rise | 0.3 | 79.54 | 12 | 713.67 | 738.57 | 755.03 | -5.48% |
| tt_0p40v | chain_mixed | R/SL/L | fall | 0.3 | 59.99 | 12 | 790.17 | 818.67 | 835.16 | -5.39% |
| tt_0p40v | chain_mixed | R/SL/L | rise | 0 | 79.54 | 12 | 615.92 | 643.82 | 656.44 | -6.17% |
| tt_0p40v | chain_mixed | R/SL/L | fall | 0 | 59.99 | 12 | 678.50 | 706.40 | 720.52 | -5.83% |
| tt_0p35v | chain | R | rise | 0.3 | 149.8 | 12 | 2705.80 | 2729.80 | 2789.41 | -3.00% |
| tt_0p35v | chain | R | fall | 0.3 | 128.4 | 12 | 3035.20 | 3123.20 | 3107.62 | -2.33% |
| tt_0p35v | chain | R | rise | 0 | 149.8 | 12 | 2275.99 | 2306.99 | 2369.03 | -3.93% |
| tt_0p35v | chain | R | fall | 0 | 128.4 | 12 | 2555.54 | 2633.54 | 2632.81 | -2.93% |
| tt_0p35v | chain | L | rise | 0.3 | 63.16 | 12 | 934.77 | 945.87 | 976.81 | -4.30% |
| tt_0p35v | chain | L | fall | 0.3 | 42.52 | 12 | 1049.07 | 1071.07 | 1079.99 | -2.86% |
| tt_0p35v | chain | L | rise | 0 | 63.16 | 12 | 794.37 | 807.77 | 835.84 | -4.96% |
| tt_0p35v | chain | L | fall | 0 | 42.52 | 12 | 892.77 | 913.37 | 921.31 | -3.10% |
| tt_0p35v | chain | SL | rise | 0.3 | 37.09 | 12 | 471.57 | 477.57 | 493.45 | -4.43% |
| tt_0p35v | chain | SL | fall | 0.3 | 25.41 | 12 | 518.91 | 529.41 | 534.22 | -2.86% |
| tt_0p35v | chain | SL | rise | 0 | 37.09 | 12 | 405.56 | 412.26 | 425.69 | -4.73% |
| tt_0p35v | chain | SL | fall | 0 | 25.41 | 12 | 447.08 | 456.48 | 460.32 | -2.88% |
| tt_0p35v | chain_three | R | rise | 0.3 | 149.8 | 6 | 1374.80 | 1386.80 | 1415.87 | -2.90% |
| tt_0p35v | chain_three | R | fall | 0.3 | 128.4 | 6 | 1229.20 | 1300.20 | 1259.60 | -2.41% |
| tt_0p35v | chain_three | R | rise | 0 | 149.8 | 6 | 1179.99 | 1192.99 | 1223.90 | -3.59% |
| tt_0p35v | chain_three | R | fall | 0 | 128.4 | 6 | 1067.54 | 1126.54 | 1099.32 | -2.89% |
| tt_0p35v | chain_mixed | R/SL/L | rise | 0.3 | 149.8 | 12 | 1222.20 | 1281.20 | 1305.80 | -6.40% |
| tt_0p35v | chain_mixed | R/SL/L | fall | 0.3 | 128.4 | 12 | 1352.91 | 1413.91 | 1449.24 | -6.65% |
| tt_0p35v | chain_mixed | R/SL/L | rise | 0 | 149.8 | 12 | 1052.43 | 1114.43 | 1135.18 | -7.29% |
| tt_0p35v | chain_mixed | R/SL/L | fall | 0 | 128.4 | 12 | 1161.25 | 1222.25 | 1253.37 | -7.35% |
| tt_0p30v | chain | R | rise | 0.3 | 384.7 | 12 | 7698.20 | 7761.20 | 7947.39 | -3.14% |
| tt_0p30v | chain | R | fall | 0.3 | 417.9 | 12 | 8533.70 | 8830.70 | 8780.46 | -2.81% |
| tt_0p30v | chain | R | rise | 0 | 384.7 | 12 | 6434.40 | 6503.40 | 6719.52 | -4.24% |
| tt_0p30v | chain | R | fall | 0 | 417.9 | 12 | 7155.20 | 7411.20 | 7415.31 | -3.51% |
| tt_0p30v | chain | L | rise | 0.3 | 111.1 | 12 | 1723.92 | 1741.92 | 1810.46 | -4.78% |
| tt_0p30v | chain | L | fall | 0.3 | 78.33 | 12 | 1938.55 | 1984.55 | 2008.81 | -3.50% |
| tt_0p30v | chain | L | rise | 0 | 111.1 | 12 | 1455.61 | 1477.61 | 1542.35 | -5.62% |
| tt_0p30v | chain | L | fall | 0 | 78.33 | 12 | 1640.57 | 1680.57 | 1705.86 | -3.83% |
| tt_0p30v | chain | SL | rise | 0.3 | 51.03 | 12 | 682.92 | 691.32 | 717.20 | -4.78% |
| tt_0p30v | chain | SL | fall | 0.3 | 33.81 | 12 | 756.34 | 771.74 | 781.12 | -3.17% |
| tt_0p30v | chain | SL | rise | 0 | 51.03 | 12 | 583.70 | 593.80 | 616.10 | -5.26% |
| tt_0p30v | chain | SL | fall | 0 | 33.81 | 12 | 647.43 | 661.43 | 669.85 | -3.35% |
| tt_0p30v | chain_three | R | rise | 0.3 | 384.7 | 6 | 3848.20 | 3882.20 | 3985.02 | -3.43% |
| tt_0p30v | chain_three | R | fall | 0.3 | 417.9 | 6 | 3588.70 | 3830.70 | 3684.52 | -2.60% |
| tt_0p30v | chain_three | R | rise | 0 | 384.7 | 6 | 3304.40 | 3336.40 | 3442.62 | -4.02% |
| tt_0p30v | chain_three | R | fall | 0 | 417.9 | 6 | 3087.20 | 3289.20 | 3190.99 | -3.25% |
| tt_0p30v | chain_mixed | R/SL/L | rise | 0.3 | 384.7 | 12 | 2803.00 | 2988.00 | 3017.88 | -7.12% |
| tt_0p30v | chain_mixed | R/SL/L | fall | 0.3 | 417.9 | 12 | 3110.40 | 3320.40 | 3359.23 | -7.41% |
| tt_0p30v | chain_mixed | R/SL/L | rise | 0 | 384.7 | 12 | 2408.20 | 2597.20 | 2626.43 | -8.31% |
| tt_0p30v | chain_mixed | R/SL/L | fall | 0 | 417.9 | 12 | 2679.90 | 2889.90 | 2925.38 | -8.39% |

## tt_0p70v, worst case: fall at 41.51 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 114.50 ps and those of ngspice to 110.10 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 45.45 | 43.19 | +2.26 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 36.97 | 35.45 | +1.52 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 16.33 | 16.07 | +0.25 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 15.75 | 15.39 | +0.36 |

## tt_0p70v, worst chain case: chain_mixed R/SL/L rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 188.24 ps and those of ngspice to 194.44 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 8.40 | 7.52 | +0.88 |
| s3 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 11.03 | 11.44 | -0.41 |
| s4 | AOI21xp5_ASAP7_75t_R | A1 | A2=1 B=0 | 21.04 | 20.95 | +0.09 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 19.90 | 20.61 | -0.71 |
| s6 | MAJIxp5_ASAP7_75t_L | A | B=1 C=0 | 15.77 | 15.98 | -0.21 |
| s7 | INVx2_ASAP7_75t_R | A | none | 28.90 | 31.34 | -2.44 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 13.50 | 16.00 | -2.50 |
| s9 | AOI21xp5_ASAP7_75t_L | B | A1=0 A2=1 | 17.40 | 16.74 | +0.66 |
| s10 | MAJIxp5_ASAP7_75t_R | C | A=0 B=1 | 18.10 | 18.78 | -0.68 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 10.60 | 10.80 | -0.20 |
| s12 | NOR3xp33_ASAP7_75t_L | C | A=0 B=0 | 14.50 | 14.51 | -0.01 |
| s13 | INVx2_ASAP7_75t_R | A | none | 9.10 | 9.77 | -0.67 |

False paths passed over at tt_0p70v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p55v, worst case: fall at 52.66 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 189.50 ps and those of ngspice to 179.88 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 71.80 | 68.09 | +3.71 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 63.10 | 58.37 | +4.73 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 29.20 | 29.05 | +0.14 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 25.40 | 24.36 | +1.04 |

## tt_0p55v, worst chain case: chain_mixed R/SL/L rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 271.05 ps and those of ngspice to 282.97 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 10.67 | 9.26 | +1.41 |
| s3 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 14.45 | 15.03 | -0.58 |
| s4 | AOI21xp5_ASAP7_75t_R | A1 | A2=1 B=0 | 33.64 | 33.48 | +0.16 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 27.15 | 28.81 | -1.66 |
| s6 | MAJIxp5_ASAP7_75t_L | A | B=1 C=0 | 20.84 | 21.24 | -0.40 |
| s7 | INVx2_ASAP7_75t_R | A | none | 43.20 | 47.43 | -4.23 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 18.60 | 23.57 | -4.97 |
| s9 | AOI21xp5_ASAP7_75t_L | B | A1=0 A2=1 | 24.60 | 23.67 | +0.93 |
| s10 | MAJIxp5_ASAP7_75t_R | C | A=0 B=1 | 29.60 | 30.73 | -1.13 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 14.50 | 15.02 | -0.52 |
| s12 | NOR3xp33_ASAP7_75t_L | C | A=0 B=0 | 18.90 | 19.08 | -0.18 |
| s13 | INVx2_ASAP7_75t_R | A | none | 14.90 | 15.66 | -0.76 |

False paths passed over at tt_0p55v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p45v, worst case: fall at 70.3 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 346.40 ps and those of ngspice to 325.58 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 122.00 | 114.73 | +7.27 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 120.40 | 109.88 | +10.52 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 57.30 | 56.34 | +0.96 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 46.70 | 44.63 | +2.07 |

## tt_0p45v, worst chain case: chain_mixed R/SL/L rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 427.72 ps and those of ngspice to 452.05 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 14.90 | 12.20 | +2.70 |
| s3 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 20.18 | 20.95 | -0.77 |
| s4 | AOI21xp5_ASAP7_75t_R | A1 | A2=1 B=0 | 58.64 | 58.55 | +0.09 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 39.70 | 44.29 | -4.59 |
| s6 | MAJIxp5_ASAP7_75t_L | A | B=1 C=0 | 29.60 | 30.27 | -0.67 |
| s7 | INVx2_ASAP7_75t_R | A | none | 71.90 | 78.30 | -6.40 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 28.20 | 39.25 | -11.05 |
| s9 | AOI21xp5_ASAP7_75t_L | B | A1=0 A2=1 | 37.20 | 35.61 | +1.59 |
| s10 | MAJIxp5_ASAP7_75t_R | C | A=0 B=1 | 53.00 | 55.19 | -2.19 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 22.20 | 23.65 | -1.45 |
| s12 | NOR3xp33_ASAP7_75t_L | C | A=0 B=0 | 27.00 | 27.22 | -0.22 |
| s13 | INVx2_ASAP7_75t_R | A | none | 25.20 | 26.57 | -1.37 |

False paths passed over at tt_0p45v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p40v, worst case: fall at 108 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 563.20 ps and those of ngspice to 528.43 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 191.90 | 179.75 | +12.15 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 199.00 | 181.03 | +17.97 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 95.50 | 94.08 | +1.42 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 76.80 | 73.56 | +3.23 |

## tt_0p40v, worst chain case: chain_mixed R/SL/L rise, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 615.92 ps and those of ngspice to 656.44 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 19.68 | 15.30 | +4.38 |
| s3 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 26.17 | 27.05 | -0.88 |
| s4 | AOI21xp5_ASAP7_75t_R | A1 | A2=1 B=0 | 89.87 | 90.00 | -0.13 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 54.10 | 62.49 | -8.39 |
| s6 | MAJIxp5_ASAP7_75t_L | A | B=1 C=0 | 38.80 | 39.65 | -0.85 |
| s7 | INVx2_ASAP7_75t_R | A | none | 107.70 | 116.53 | -8.83 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 39.90 | 58.26 | -18.36 |
| s9 | AOI21xp5_ASAP7_75t_L | B | A1=0 A2=1 | 50.70 | 48.60 | +2.10 |
| s10 | MAJIxp5_ASAP7_75t_R | C | A=0 B=1 | 83.60 | 87.13 | -3.53 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 31.80 | 35.11 | -3.31 |
| s12 | NOR3xp33_ASAP7_75t_L | C | A=0 B=0 | 36.50 | 36.74 | -0.24 |
| s13 | INVx2_ASAP7_75t_R | A | none | 37.10 | 39.58 | -2.48 |

False paths passed over at tt_0p40v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p35v, worst case: fall at 49.17 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 1049.00 ps and those of ngspice to 986.64 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 288.90 | 264.06 | +24.84 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 402.40 | 369.19 | +33.21 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 196.50 | 198.49 | -1.99 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 161.20 | 154.89 | +6.31 |

## tt_0p35v, worst chain case: chain_mixed R/SL/L fall, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 1161.25 ps and those of ngspice to 1253.37 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 24.05 | 19.93 | +4.12 |
| s3 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 74.80 | 69.97 | +4.83 |
| s4 | AOI21xp5_ASAP7_75t_R | A1 | A2=1 B=0 | 182.70 | 199.54 | -16.84 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 70.30 | 81.43 | -11.13 |
| s6 | MAJIxp5_ASAP7_75t_L | A | B=1 C=0 | 70.00 | 64.33 | +5.67 |
| s7 | INVx2_ASAP7_75t_R | A | none | 197.60 | 215.56 | -17.96 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 64.50 | 92.30 | -27.80 |
| s9 | AOI21xp5_ASAP7_75t_L | B | A1=0 A2=1 | 60.10 | 69.36 | -9.26 |
| s10 | MAJIxp5_ASAP7_75t_R | C | A=0 B=1 | 156.60 | 156.33 | +0.27 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 45.60 | 56.93 | -11.33 |
| s12 | NOR3xp33_ASAP7_75t_L | C | A=0 B=0 | 108.00 | 100.77 | +7.23 |
| s13 | INVx2_ASAP7_75t_R | A | none | 107.00 | 126.92 | -19.92 |

False paths passed over at tt_0p35v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p30v, worst case: fall at 85.68 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 2902.00 ps and those of ngspice to 2753.11 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 708.20 | 639.66 | +68.54 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 1127.80 | 1040.97 | +86.83 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 577.00 | 599.73 | -22.73 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 489.00 | 472.75 | +16.25 |

## tt_0p30v, worst chain case: chain_mixed R/SL/L fall, no wire

Timed from s1/Y. Stage delays of OpenSTA sum to 2679.90 ps and those of ngspice to 2925.38 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| s2 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 49.20 | 39.08 | +10.12 |
| s3 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 133.70 | 121.24 | +12.46 |
| s4 | AOI21xp5_ASAP7_75t_R | A1 | A2=1 B=0 | 501.30 | 528.05 | -26.75 |
| s5 | XOR2xp5_ASAP7_75t_SL | A | B=0 | 146.70 | 180.36 | -33.66 |
| s6 | MAJIxp5_ASAP7_75t_L | A | B=1 C=0 | 124.00 | 115.39 | +8.61 |
| s7 | INVx2_ASAP7_75t_R | A | none | 537.00 | 573.21 | -36.21 |
| s8 | XOR2xp5_ASAP7_75t_SL | B | A=1 | 142.00 | 227.01 | -85.01 |
| s9 | AOI21xp5_ASAP7_75t_L | B | A1=0 A2=1 | 132.00 | 160.78 | -28.78 |
| s10 | MAJIxp5_ASAP7_75t_R | C | A=0 B=1 | 380.00 | 378.55 | +1.45 |
| s11 | NAND2xp5_ASAP7_75t_SL | B | A=1 | 91.00 | 124.28 | -33.28 |
| s12 | NOR3xp33_ASAP7_75t_L | C | A=0 B=0 | 200.00 | 191.56 | +8.44 |
| s13 | INVx2_ASAP7_75t_R | A | none | 243.00 | 285.88 | -42.88 |

False paths passed over at tt_0p30v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.
