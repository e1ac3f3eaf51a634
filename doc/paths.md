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

## Gate

| Setting (`config/paths.toml`) | Value |
|---|---|
| input transitions | the geometric midpoint of the two index points of the corner's Liberty around 0.7 and 1.9 times the corner's driver slew |
| output loads | 1.3 and 6.1 fF |
| distance from every index point | at least 2% |
| paths searched for a vector | 50 for each output edge |
| bound on the path delay | 10%, the specification's |
| ngspice runs a corner | 8 |

The error is OpenSTA's gated arrival less ngspice's path delay, over ngspice's path delay, for both output edges at each transition and load. A corner passes when every error lies within 10%. A corner that misses has its Liberty renamed to `.lib.path_miss`, so signoff and users do not read it, and the command exits 1. `make ci-paths` runs the bench on the CI sample at 0.70 V and on the 0.35 V CI corner, and `make library` runs it at every corner and writes `reports/paths.md`.

## Results

| Build | Corner | Worst error | Cells | Longest path |
|---|---|---|---|---|
| CI sample | tt_0p70v | +3.49% | 43 | 8 stages |
| CI sample | tt_0p35v | -2.25% | 43 | 8 stages |
| library | tt_0p70v | -2.40% | 48 | 6 stages |
| library | tt_0p55v | +3.20% | 35 | 4 stages |
| library | tt_0p45v | +3.99% | 35 | 4 stages |
| library | tt_0p40v | +4.42% | 35 | 4 stages |
| library | tt_0p35v | +4.41% | 35 | 4 stages |
| library | tt_0p30v | +3.97% | 34 | 4 stages |

The CI rows come from the clean-clone CI run of 7794711 on two cores, where the bench took 48 s at 0.70 V and 54 s at 0.35 V. The library rows come from `make library` on a clean clone of 7794711 with the run cache of an earlier build, and `reports/paths.md` holds every case. The full library maps the design onto AOI21xp5, MAJIxp5 and NOR3xp33 as well, so its paths are shorter than those of the CI sample. OpenSTA on the library as written, with the default groups in place, was up to 6.6% above the gated arrival (library at tt_0p30v).

## Pin capacitance

The first runs of the bench on the CI sample at 0.70 V, before 26fb906, put OpenSTA 15 to 20% slow on 8-stage paths of INVx2_R, NAND2xp5_L and XOR2xp5_SL, although each stage alone, on a capacitor of its load and driven by the waveform, agreed with its table within 2%. A NAND2xp5_L stage driving the real B pin of the next NAND2xp5_L was 11% faster than the same stage driving a capacitor of that pin's Liberty capacitance. The receiver's Miller charge mostly flows after its input's 50% point, where the driver's delay ends, but the charge over the whole swing counted all of it. Pin capacitance is now the input charge up to the delay threshold (Nominal NLDM characterisation, section Capacitance, leakage and energy), and the bench passes as above. The design review of that change (design review table, Review of the pin capacitance to the delay threshold) found a two-stage model fast by up to 17% at fanout eight, which the whole paths of the fanout-nine design do not show.

## Limits

- The mapped netlist has no wires, so every net's load is its pins' capacitance, and the design's inner nets carry 0.5 to 3 fF.
- OpenSTA's JSON report gives four significant digits, 1 ps at the 0.35 V arrivals of about 1 ns.
- The input edges of the path's inner stages are not the driver waveform, and NLDM holds one slew a pin. The stage comparison of the report shows what that leaves.
- The input transitions follow the L chain's slew, while R stages at 0.30 V are four times slower.
