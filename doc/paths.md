# Timed paths

We time a small design through every written Liberty with OpenSTA and compare the worst sensitised paths with ngspice on the whole mapped netlist. Each cell's tables pass signoff on their own, but a path also depends on the pin capacitance that each stage drives, on the input edge that each stage sees and on the slew that OpenSTA passes along the path, and none of these is judged cell by cell.

## Design and mapping

`synth/sensor_logic.v` is the kind of block a sensor chip runs at low supply. It has ten inputs and ten outputs, and its majority net fans out to nine pins besides its output load, so the bench sees a heavily loaded net as well as lightly loaded ones.

| Port | Direction | Function |
|---|---|---|
| `vote[2:0]` | input | three sensor bits |
| `word[3:0]` | input | a data word |
| `level[2:0]` | input | an alarm level |
| `agree` | output | majority of `vote` |
| `parity` | output | parity of `word` and the majority |
| `alarm` | output | majority and `word[3:1]` above `level` |
| `held[6:0]` | output | `level` and `word`, passed only with the majority |

`synth/map.tcl` reads the Liberty, synthesises the design flat and maps it with `abc -liberty`, then writes the netlist and Yosys's cell statistics. The script asserts that no generic cell is left and that `check` finds no problem. The bench fails the mapping on any Yosys warning and on any cell that the library does not hold. ABC's default script ends in `&nf`, which crashes on a library without a buffer cell, so the script runs the classic mapper (`strash; dch -f; map; topo`). ABC's note that the library has no buffer is kept in the report.

ABC refuses a library of two cell classes. INVx2_R and NAND2xp5_R at 0.35 V are such a library, so `config/ci_low.toml` adds XOR2xp5_R there as well, and the 0.35 V CI Liberty holds the three functions of the CI sample.

## Paths and vectors

`sta/time_path.tcl` takes its settings from the environment (library, netlist, top module, input transition on every input, load on every output, case analysis and path). It reports the 50 worst paths to a rising and to a falling output as `report_checks -unconstrained -format json`. The JSON report gives each pin's arrival and slew but no edge, so the edges come from the design's logic.

For each output edge the bench takes OpenSTA's paths in order and looks for a vector of the other inputs under which a transition at the path's start reaches the output through exactly the path's pins (`glimmerdelay/logic.py`). Every vector is evaluated at once on the mapped netlist. A vector passes when every path net toggles between the start at 0 and at 1 and no other input pin of a path instance does. A path that no vector sensitises is a false path, named in the report, and the next path is taken.

OpenSTA then times that path again with `set_case_analysis` on the vector and every path pin named with `-through`. Under case analysis OpenSTA 3.1 takes the right arc's delay, but a driver's slew as the largest over every timing group of the input pin, whether its `when` holds or not. The gated arrival therefore comes from a copy of the library in which each path instance has a cell of its own, named by pin and side state (`XOR2xp5_ASAP7_75t_SL__A_B1`), that keeps only its true timing group (`glimmerdelay/libread.py`). OpenSTA's arrival on the library as written is reported beside it as an upper bound.

## Simulation

`decks/path.sp` holds the whole mapped netlist with the kit's `.sp` netlist of every cell. The side inputs are DC sources at the vector's levels, the path's start is driven by the corner's driver waveform scaled to the input transition, and every output carries the output load. The path delay is measured from the start's 50% crossing to the output's, and each path net's 50% crossing is measured in the same run, so the report compares every stage. The step is the estimated path delay plus the input edge over 4,000, at the corner's `abstol`. The output must reach its rail by the end of the run, or the run is repeated once in a window four times longer and then fails.

## Chains

The mapped design runs mostly through R cells at the low corners and never drives a pin of one flavour from a chain of another, so the bench also times fixed chains of the Liberty's own cells. `synth/chain.v` is a chain of thirteen stages through all six functions, with its side inputs on the ports `hi` and `lo`.

| Stage | Cell | Pin on the path | Side inputs |
|---|---|---|---|
| 1, 7, 13 | INVx2 | A | |
| 2 | NAND2xp5 | A | B = 1 |
| 3 | NOR3xp33 | B | A = C = 0 |
| 4 | AOI21xp5 | A1 | A2 = 1, B = 0 |
| 5 | XOR2xp5 | A | B = 0 |
| 6 | MAJIxp5 | A | B = 1, C = 0 |
| 8 | XOR2xp5 | B | A = 1 |
| 9 | AOI21xp5 | B | A1 = 0, A2 = 1 |
| 10 | MAJIxp5 | C | A = 0, B = 1 |
| 11 | NAND2xp5 | B | A = 1 |
| 12 | NOR3xp33 | C | A = B = 0 |

The outputs of stages 2 to 12 each drive one more pin, a NAND2xp5 B with A high and its output open, and the output of stage 7 drives nine more (three each of INVx2 A, NAND2xp5 A with B high and MAJIxp5 B with A high and C low). A second chain, `synth/chain_three.v`, runs seven stages through INVx2, NAND2xp5 and XOR2xp5 in R, with one extra NAND2xp5 B pin on its nets and six on the fourth stage's, so that CI, whose 0.35 V corner holds those three R cells, times a chain as well. The netlists name their cells by base name, and `[chains]` in `config/paths.toml` gives each chain the flavours it is built in (R, L and SL for the first, R for the second), the wire loads it is timed with (0.3 fF on every driven net with a pin, and none), its output load (1 fF) and its start.

A third chain, `chain_mixed`, is `synth/chain.v` with its flavours taken in turn instead of one at a time, because a net whose receivers are of another flavour than its driver is read fast. Its entry gives `turn = ["R", "SL", "L"]` in place of `flavours`, and every chain gives exactly one of the two. Stage k of the path, counted from the input port, is built in flavour `turn[(k - 1) % 3]`, so stage 1 is R, stage 2 SL, stage 3 L and stage 4 R again. Every instance off the path takes the flavour of the stage after its input net's driver, so each extra pin is of the same flavour as the next stage. The nine pins on the seventh stage's net are therefore SL, driven by an R stage. The start uses the INVx2 of the first stage's flavour, and the report names the flavour R/SL/L.

The path of a turned chain is traced in the netlist and not from the instance names. From the single output port the bench follows, at each stage, the one input pin whose net is not a port of the case, back to the single input port besides the case. A stage with two such pins or none, an instance off the path that takes no path net, two path nets or a net off the path, and a combinational loop each fail the bench with the instance named. Once OpenSTA has reported the path, the bench also checks that each of its stages is of its flavour in the turn.

The start is a straight ramp in ngspice whose 10-90% time is the INVx2 transition of the chain's flavour at 20 ps and 4 fF, read from the corner's Liberty with the point held inside the table, and the same value is OpenSTA's input transition. The chain is timed from the output of its first stage to its end, so the start's own edge is left out. The vector is the chain's own (`hi` high, `lo` low), and the bench checks that it sensitises the path OpenSTA reports. OpenSTA takes the wire with `set_load` on each net, and ngspice with a capacitor. Each chain gives four cases a flavour and corner, for both input edges with and without wire, and they are gated like the paths of the design. A corner whose Liberty lacks a chain's cells, as the CI builds do, runs no such case, and the report names the chain and the cells.

## Gate

| Setting (`config/paths.toml`) | Value |
|---|---|
| input transitions | the geometric midpoint of the two index points of the corner's Liberty around 0.7 and 1.9 times the corner's driver slew, or of the nearest two neighbouring points whose midpoint lies 2% clear of both |
| output loads | 1.3 and 6.1 fF |
| distance from every index point | at least 2% |
| paths searched for a vector | 50 for each output edge |
| bound on the path delay | 10%, the specification's |
| ngspice runs a corner | 8 for the design, and 4 for each flavour or turn of each chain |

The error is OpenSTA's gated arrival less ngspice's path delay, over ngspice's path delay, for both output edges at each transition and load, and for each chain case. A corner passes when every error lies within 10%. A corner that misses has its Liberty renamed to `.lib.path_miss`, so signoff and users do not read it, and the command exits 1. `make ci-paths` runs the bench on the CI sample at 0.70 V and on the 0.35 V CI corner, and `make library` runs it at every corner and writes `reports/paths.md`.

## Results

| Build | Corner | Design | Chain R | Chain L | Chain SL | Mixed chain | Three-function chain R | Verdict |
|---|---|---|---|---|---|---|---|---|
| CI sample | tt_0p70v | +9.80% | | | | | | pass |
| CI | tt_0p35v | +5.73% | | | | | -3.61% | pass |
| library | tt_0p70v | +4.00% | -3.02% | -2.90% | -2.94% | -3.19% | -2.40% | pass |
| library | tt_0p55v | +5.35% | -3.29% | -3.53% | -3.37% | -4.21% | -2.50% | pass |
| library | tt_0p45v | +6.39% | -3.61% | -4.00% | -3.86% | -5.38% | -2.76% | pass |
| library | tt_0p40v | +6.58% | -3.82% | -4.33% | -4.26% | -6.17% | -3.23% | pass |
| library | tt_0p35v | +6.32% | -3.93% | -4.96% | -4.73% | -7.35% | -3.59% | pass |
| library | tt_0p30v | +5.41% | -4.24% | -5.62% | -5.26% | -8.39% | -4.02% | pass |

Each figure is the worst case of its group. The CI rows come from `make ci-paths` on the tree committed as 0220ddb. The library rows come from `python3 -m glimmerdelay paths --config config/paths.toml --build build/library` at 8de3409 on the Liberty of `make library` of 0220ddb, whose `reports/paths.md` holds every case, and they repeat that build's own bench run to the hundredth apart from the mixed chain, which it did not hold. The full library maps the design onto AOI21xp5, MAJIxp5 and NOR3xp33 as well, so its paths are 3 or 4 stages long against 5 to 8 on the CI builds. The CI sample at 0.70 V has no chain, because it holds no R NAND2xp5 or XOR2xp5.

The chains are fast and the design is slow at every corner, and every corner passes. The CI sample's design at 0.70 V, eight stages whose nets carry one to three real receivers and no wire, is the closest to the bound. The mixed chain is the worst case at 0.30 and 0.35 V.

The mixed chain passes only because its stage errors cancel. Stage 8, the SL XOR2xp5 on the net of the R inverter of stage 7 and its nine SL pins, is read 9.7 to 15.6% fast at 0.70 V and 37.4 to 40.5% fast at 0.30 V, and stage 2, the SL NAND2xp5 behind the first R stage, 9.6 to 12.3% slow at 0.70 V and up to 37.0% slow at 0.35 V. No table can hold such stages, because the delay of a pin depends on the shape of its input edge as well as on its 10-90% time. At 0.30 V an XOR2xp5_SL B pin at a 1.05 fF load whose net rises in 818 ps takes 257.6 ps behind an INVx2_R with nine more SL pins and 163.8 ps behind a NOR3xp33_SL into a capacitor. These two figures come from one-off ngspice runs outside the bench.

## Pin capacitance and transition

A path depends on two figures that no single cell check judges: the capacitance that a stage's receivers present and the slew it passes on. A net of real receivers follows a capacitor of their charge up to the delay threshold as far as that threshold, and falls behind it once the receivers' Miller charge flows. A transition table read at that capacitance is therefore fast for the real net, and a path of such nets compounds the error, because each stage is read at the slew that the one before passed on. The written capacitance is the mean of that charge and the charge over the swing (Nominal NLDM characterisation, section Capacitance, leakage and energy), so a stage's delay is read somewhat slow and the slew it passes on somewhat fast, and along a path the two errors largely cancel.

Under the earlier method, transitions from 20 to 80% over a waveform derate and the charge up to the threshold as the pin capacitance (`make library` of 0b0e546), the SL chain without wire was 10.78% fast at 0.40 V and 10.61% at 0.35 V, and the design 12.05% slow at 0.30 V, so those corners were set aside. The mean was chosen after runs of this bench at 0.30 and 0.35 V, so the bench at those corners is no independent check of it. Nets of four or nine receivers and chains that mix flavours are 9.2 to 16.6% fast at 0.30 to 0.40 V (design review table, Review of the loaded waveform and the mean capacitance). Of these the bench holds only `chain_mixed`. A chain with three more INVx2 pins of its own flavour on every net is 10.8 to 11.6% fast even at 0.70 V, where the kit's shipped Liberty times it within 1.0% with pin capacitances above the charge over the swing (one-off runs outside the bench, `glimmer:receivers:fanout`).

## Limits

- The mapped design has no wires, so every net's load is its pins' capacitance, and its inner nets carry 0.5 to 3 fF. The chains carry 0.3 fF of wire on every net, or none.
- OpenSTA's JSON report gives four significant digits, 1 ps at the 0.35 V arrivals of about 1 ns.
- The input edges of the path's inner stages are not the driver waveform, and NLDM holds one slew a pin. The stage comparison of the report shows what that leaves.
- The input transitions follow the L chain's slew, while R stages at 0.30 V are four times slower.
