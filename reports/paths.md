# Timed paths against ngspice

Made by `python3 -m glimmerdelay paths --config config/paths.toml --build build/library` at 7794711 with changes to reports/devices.md, reports/dma.md, reports/dma_study.md, on the Liberty of `python3 -m glimmerdelay library --config config/library.toml` (built at 7794711), in 162 s.

OpenSTA times the worst sensitised path of each output edge on a copy of the library in which every path instance keeps only the timing group that its side inputs make true. That arrival is gated against ngspice on the whole mapped netlist, within 10%. OpenSTA's arrival on the library as written, with the same case analysis, is given beside it as an upper bound.

| Corner | Edge | Transition (ps) | Load (fF) | Stages | OpenSTA (ps) | As written (ps) | ngspice (ps) | Error |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v | rise | 16.05 | 1.3 | 5 | 115.20 | 115.80 | 118.03 | -2.40% |
| tt_0p70v | fall | 16.05 | 1.3 | 6 | 111.20 | 112.60 | 110.38 | +0.75% |
| tt_0p70v | rise | 16.05 | 6.1 | 4 | 195.80 | 198.90 | 199.73 | -1.97% |
| tt_0p70v | fall | 16.05 | 6.1 | 5 | 188.20 | 191.70 | 192.27 | -2.12% |
| tt_0p70v | rise | 41.96 | 1.3 | 5 | 125.80 | 126.30 | 127.61 | -1.42% |
| tt_0p70v | fall | 41.96 | 1.3 | 6 | 121.70 | 123.10 | 119.94 | +1.47% |
| tt_0p70v | rise | 41.96 | 6.1 | 4 | 206.90 | 209.90 | 209.75 | -1.36% |
| tt_0p70v | fall | 41.96 | 6.1 | 5 | 199.30 | 202.70 | 202.29 | -1.48% |
| tt_0p55v | rise | 20.45 | 1.3 | 3 | 167.40 | 173.40 | 169.76 | -1.39% |
| tt_0p55v | fall | 20.45 | 1.3 | 4 | 173.40 | 174.30 | 168.92 | +2.65% |
| tt_0p55v | rise | 20.45 | 6.1 | 3 | 335.70 | 341.80 | 331.35 | +1.31% |
| tt_0p55v | fall | 20.45 | 6.1 | 3 | 258.90 | 264.60 | 252.12 | +2.69% |
| tt_0p55v | rise | 50.19 | 1.3 | 3 | 184.00 | 189.70 | 184.94 | -0.51% |
| tt_0p55v | fall | 50.19 | 1.3 | 4 | 188.40 | 189.30 | 182.56 | +3.20% |
| tt_0p55v | rise | 50.19 | 6.1 | 3 | 352.30 | 358.20 | 346.56 | +1.65% |
| tt_0p55v | fall | 50.19 | 6.1 | 3 | 274.00 | 279.50 | 265.78 | +3.09% |
| tt_0p45v | rise | 22.52 | 1.3 | 3 | 304.90 | 317.80 | 309.34 | -1.44% |
| tt_0p45v | fall | 22.52 | 1.3 | 4 | 317.40 | 319.00 | 306.44 | +3.58% |
| tt_0p45v | rise | 22.52 | 6.1 | 3 | 637.30 | 650.10 | 630.41 | +1.09% |
| tt_0p45v | fall | 22.52 | 6.1 | 3 | 478.10 | 493.60 | 462.87 | +3.29% |
| tt_0p45v | rise | 69.28 | 1.3 | 3 | 336.40 | 348.70 | 338.57 | -0.64% |
| tt_0p45v | fall | 69.28 | 1.3 | 4 | 343.90 | 345.40 | 330.70 | +3.99% |
| tt_0p45v | rise | 69.28 | 6.1 | 3 | 668.80 | 680.90 | 659.71 | +1.38% |
| tt_0p45v | fall | 69.28 | 6.1 | 3 | 504.60 | 519.80 | 487.14 | +3.58% |
| tt_0p40v | rise | 38.65 | 1.3 | 3 | 501.20 | 524.40 | 507.99 | -1.34% |
| tt_0p40v | fall | 38.65 | 1.3 | 4 | 519.70 | 524.10 | 499.42 | +4.06% |
| tt_0p40v | rise | 38.65 | 6.1 | 3 | 1051.00 | 1074.00 | 1041.63 | +0.90% |
| tt_0p40v | fall | 38.65 | 6.1 | 3 | 790.00 | 821.00 | 763.99 | +3.40% |
| tt_0p40v | rise | 99.96 | 1.3 | 3 | 546.70 | 568.60 | 550.08 | -0.61% |
| tt_0p40v | fall | 99.96 | 1.3 | 4 | 556.70 | 560.60 | 533.13 | +4.42% |
| tt_0p40v | rise | 99.96 | 6.1 | 3 | 1097.00 | 1118.00 | 1083.84 | +1.21% |
| tt_0p40v | fall | 99.96 | 6.1 | 3 | 827.10 | 857.60 | 797.73 | +3.68% |
| tt_0p35v | rise | 46.14 | 1.3 | 3 | 992.30 | 1047.00 | 1007.71 | -1.53% |
| tt_0p35v | fall | 46.14 | 1.3 | 4 | 1031.00 | 1052.00 | 988.91 | +4.26% |
| tt_0p35v | rise | 46.14 | 6.1 | 3 | 2091.00 | 2143.00 | 2075.93 | +0.73% |
| tt_0p35v | fall | 46.14 | 6.1 | 3 | 1618.00 | 1701.00 | 1573.51 | +2.83% |
| tt_0p35v | rise | 136.3 | 1.3 | 3 | 1063.00 | 1116.00 | 1073.50 | -0.98% |
| tt_0p35v | fall | 136.3 | 1.3 | 4 | 1086.00 | 1106.00 | 1040.13 | +4.41% |
| tt_0p35v | rise | 136.3 | 6.1 | 3 | 2161.00 | 2212.00 | 2141.92 | +0.89% |
| tt_0p35v | fall | 136.3 | 6.1 | 3 | 1673.00 | 1755.00 | 1624.77 | +2.97% |
| tt_0p30v | rise | 87.52 | 1.3 | 3 | 2756.00 | 2939.00 | 2811.30 | -1.97% |
| tt_0p30v | fall | 87.52 | 1.3 | 4 | 2870.00 | 2984.00 | 2760.48 | +3.97% |
| tt_0p30v | rise | 87.52 | 6.1 | 3 | 5655.00 | 5824.00 | 5644.99 | +0.18% |
| tt_0p30v | fall | 87.52 | 6.1 | 3 | 4717.00 | 4983.00 | 4662.43 | +1.17% |
| tt_0p30v | rise | 209.3 | 1.3 | 3 | 2849.00 | 3030.00 | 2900.77 | -1.78% |
| tt_0p30v | fall | 209.3 | 1.3 | 4 | 2941.00 | 3055.00 | 2829.89 | +3.93% |
| tt_0p30v | rise | 209.3 | 6.1 | 3 | 5747.00 | 5915.00 | 5734.71 | +0.21% |
| tt_0p30v | fall | 209.3 | 6.1 | 3 | 4788.00 | 5054.00 | 4731.92 | +1.19% |

| Corner | Worst error | Verdict | Cells | Mapping |
|---|---|---|---|---|
| tt_0p70v | -2.40% (rise at 16.05 ps and 1.3 fF) | pass | 48 | 5 AOI21xp5_ASAP7_75t_R, 15 INVx2_ASAP7_75t_L, 18 NAND2xp5_ASAP7_75t_R, 8 NOR3xp33_ASAP7_75t_R, 2 XOR2xp5_ASAP7_75t_R |
| tt_0p55v | +3.20% (fall at 50.19 ps and 1.3 fF) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p45v | +3.99% (fall at 69.28 ps and 1.3 fF) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p40v | +4.42% (fall at 99.96 ps and 1.3 fF) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p35v | +4.41% (fall at 136.3 ps and 1.3 fF) | pass | 35 | 3 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 9 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |
| tt_0p30v | +3.97% (fall at 87.52 ps and 1.3 fF) | pass | 34 | 4 AOI21xp5_ASAP7_75t_R, 12 INVx2_ASAP7_75t_L, 7 NAND2xp5_ASAP7_75t_R, 7 NOR3xp33_ASAP7_75t_R, 4 XOR2xp5_ASAP7_75t_R |

## tt_0p70v, worst case: rise at 16.05 ps and 1.3 fF

Path from vote[1] (fall) to parity (rise), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 115.20 ps and those of ngspice to 118.03 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 34.40 | 36.25 | -1.85 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 36.72 | 36.07 | +0.65 |
| u41 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 23.40 | 25.60 | -2.20 |
| u42 | INVx2_ASAP7_75t_L | A | none | 5.39 | 5.40 | -0.01 |
| u47 | NAND2xp5_ASAP7_75t_R | A | B=1 | 15.29 | 14.71 | +0.58 |

False paths passed over at tt_0p70v: vote[0] u2/A1 u2/Y u3/B u3/Y u27/A u27/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u41/B u41/Y u42/A u42/Y u47/A u47/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u27/A u27/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u41/B u41/Y u42/A u42/Y u47/A u47/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p55v, worst case: fall at 50.19 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 188.40 ps and those of ngspice to 182.56 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 68.02 | 70.56 | -2.54 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 63.78 | 58.58 | +5.20 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 30.30 | 29.07 | +1.23 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 26.30 | 24.35 | +1.95 |

False paths passed over at tt_0p55v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p45v, worst case: fall at 69.28 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 343.90 ps and those of ngspice to 330.70 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 116.10 | 119.64 | -3.55 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 120.70 | 110.08 | +10.62 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 58.50 | 56.34 | +2.16 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 48.60 | 44.63 | +3.97 |

False paths passed over at tt_0p45v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p40v, worst case: fall at 99.96 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 556.70 ps and those of ngspice to 533.13 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 179.40 | 184.22 | -4.82 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 198.50 | 181.25 | +17.25 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 97.60 | 94.09 | +3.51 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 81.20 | 73.56 | +7.64 |

False paths passed over at tt_0p40v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p35v, worst case: fall at 136.3 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 1086.00 ps and those of ngspice to 1040.13 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 310.20 | 317.65 | -7.45 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 399.10 | 369.10 | +30.00 |
| u29 | NAND2xp5_ASAP7_75t_R | B | A=1 | 203.30 | 198.50 | +4.80 |
| u30 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 173.40 | 154.88 | +18.52 |

False paths passed over at tt_0p35v: vote[0] u2/A1 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u34/A u34/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u29/B u29/Y u30/B u30/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u34/A u34/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.

## tt_0p30v, worst case: fall at 87.52 ps and 1.3 fF

Path from vote[1] (fall) to alarm (fall), with level[0]=0 level[1]=0 level[2]=0 vote[0]=0 vote[2]=1 word[0]=0 word[1]=0 word[2]=0 word[3]=1. Stage delays of OpenSTA sum to 2870.00 ps and those of ngspice to 2760.48 ps.

| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |
|---|---|---|---|---|---|---|
| u2 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 629.50 | 647.13 | -17.63 |
| u3 | AOI21xp5_ASAP7_75t_R | B | A1=1 A2=0 | 1101.50 | 1040.97 | +60.53 |
| u28 | NAND2xp5_ASAP7_75t_R | B | A=1 | 594.00 | 599.72 | -5.72 |
| u29 | AOI21xp5_ASAP7_75t_R | B | A1=0 A2=1 | 545.00 | 472.67 | +72.33 |

False paths passed over at tt_0p30v: vote[0] u2/A1 u2/Y u3/B u3/Y u28/B u28/Y u29/B u29/Y alarm; vote[0] u2/A1 u2/Y u3/B u3/Y u33/A u33/Y parity; vote[2] u2/A2 u2/Y u3/B u3/Y u28/B u28/Y u29/B u29/Y alarm; vote[2] u2/A2 u2/Y u3/B u3/Y u33/A u33/Y parity.

ABC's notes on the library: ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep"). ABC: Warnings: genlib library reader cannot detect the buffer gate.
