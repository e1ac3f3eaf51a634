# Nominal NLDM characterisation

We characterise every arc with the kit's `.sp` netlists, which carry the extracted R and C, because signoff simulates the same netlists. Devices are the kit's BSIM-CMG model loaded through OSDI. kit.py rewrites each `M` line of a netlist as an `N` instance without `W`, joins continuation lines and drops the extractor's inline comments. Ports are always connected by name from the `.subckt` line, since the `.sp` and `.cdl` port orders differ.

## Kit access

kit.py confirms every requested cell against four sources: the `.sp` netlist, the `.cdl` netlist, the shipped TT Liberty of its flavour and the LEF. A requested drive that is missing is replaced by the nearest drive of the same function by drive number (xp33 is 0.33, x1p5 is 1.5). A tie goes to the weaker drive, so the choice never depends on the order of the kit files. The substitution is printed when the build starts, written into the build summary and named in the library report. A function with no cell at all is an error.

From the shipped Liberty we read only header values: the delay thresholds, the units, `nom_voltage`, `nom_temperature` and `nom_process`. All libraries of the requested flavours must agree on them. The slew thresholds and `slew_derate_from_library` of the written header are the kit's (Transition below). Areas come from the LEF `SIZE`.

## One run, both edges

Each run is rendered from `decks/arc.sp` into its own folder under `build/*/runs/`, with a `.spiceinit` that loads the OSDI model and sets one thread. One ngspice run holds two transient analyses of an arc at one slew and load. In the first the input rises along the corner's driver waveform, and in the second the source is altered to fall along the same shape. Each analysis starts from its own DC operating point, as signoff's runs do. Internal nodes of a stack keep the charge that an earlier edge left them for longer than any window, so a falling edge that follows a rising one in the same transient sees another cell. In the second library build of this release, MAJIxp5_R with A low and C high, B falling at a 182 ps input into 0.54 fF, gave 35.72 ps after the rising edge in one transient. The same deck with the falling edge alone gave 36.92 ps, and signoff's run gave 36.76 ps. Side inputs are held by DC sources at the side state's levels.

| Figure | Measurement |
|---|---|
| delay | input 50% to the last output 50% crossing of the edge's window, which starts with the input edge, so a negative delay is kept |
| transition | output 10% to 90% of the swing (90% to 10% on a fall), both at their last crossing of the window, divided by the derate |
| input edge | the corner's driver waveform, scaled so that its time between the slew thresholds is the index slew times the derate |
| energy | supply charge over the edge's window times VDD, less the window's leakage, less C V^2 of the load on a rising output |
| pin capacitance | the mean of the input source charge from the edge's start to the input's delay threshold over the threshold voltage, in a run of its own (`decks/pin_capacitance.sp`), and the charge over the swing over VDD |

The last crossings are taken because a fast input edge couples through to the output before it switches. In the first library build of this release, XOR2xp5_R with A low and B falling at a 3.0 ps input into 0.29 fF dipped to 0.628 V, just below the 90% level, recovered to 0.754 V and only then fell. Its first 90% crossing gave a 19.9 ps fall transition where the fall itself takes 8.0 ps, and at 0.34 fF, where the dip stayed above 90%, the run gave 8.3 ps. No table can follow such a jump, so that arc missed at its centres and would have been left out.

The window after each edge is `window_ps + window_ps_per_ff x load + 2 x ramp`, where the ramp is the straight ramp of the same 10-90% time (the index slew over 0.8). The 0.70 V corner gives its window in `config/corners.toml`, and a lower corner with `scaled_from` takes it scaled for each flavour by the ratio of that flavour's fanout-of-four stage delays at the two corners (`config/waveforms.toml`), so R at 0.30 V has a window 25.6 times that of 0.70 V and SL 3.5 times (stage delays of 19.7 against 504 ps and 14.0 against 48.5 ps). The input edge starts after `settle_ps`, the time step is the smaller of the ramp over `steps_per_ramp` and the first window over `steps_per_window`, and the output must be within `rail_share` of VDD of its rail at the end of each window (`[transient]` in `config/grids.toml`: 20 ps, 10, 400 and 2%). Where it is not, or where a measure does not trigger, the run is repeated once with a window four times longer and the same step, and then it fails with an error that names the corner, cell, pin, side state, slew and load. No failed point gets a default or is dropped. ngspice takes exactly this largest step on these decks, so a retry whose step grew with its window resolved a fast output edge after a slow input with too few points. XOR2xp5_SL at 0.30 V, A falling at 600 ps into 2.88 fF with B low, gave a fall slew of 70.8 ps at a 24 ps step against 61.1 ps at 0.25 and 0.5 ps (`tests/test_solver_low.py`).

## Transition

Liberty's `slew_derate_from_library` scales a library transition to the time between the slew thresholds. An index slew therefore becomes an input edge whose threshold-to-threshold time is the slew times the derate, and a measured output time is divided by the derate before it is written or used to set the input index. OpenSTA applies the derate the same way, dividing a threshold-to-threshold wire slew by it.

Transitions are measured between 10% and 90% of the swing with a derate of 1 (`[transition]` in `config/grids.toml`), the slew thresholds and derate of the kit's shipped TT Liberty of every flavour, so a timing run that reads our Liberty beside the kit's holds one definition of a slew. `tests/test_build.py` compares the thresholds, the derate and the units of every written Liberty with the kit's. Other shares may be set, and then each corner's derate is the share of its driver waveform's 10-90% time that lies between them, so that a library transition stays the 10-90% time of an edge of the waveform's shape. The shares must lie evenly about the middle of the swing, so that one derate serves a rise and a fall.

A net of real receivers follows a capacitor of their charge up to the delay threshold as far as that threshold, and falls behind it once their Miller charge flows, which is mostly near the end of the edge. A table read at that capacitance gives the driver's delay but a transition that is fast for the real net, and each next stage is then read fast. The written pin capacitance therefore lies between that charge and the charge over the swing (Capacitance, leakage and energy). Nets of four or more receivers, and nets whose receivers are of another flavour than their driver, are still read fast (`glimmer:receivers:fanout`, `glimmer:receivers:flavour_mix`).

`tests/test_measure.py` checks both directions of the derate on an ideal delay line, with the written header and with a header whose derate is 0.5 and whose slew thresholds are 20% and 80% (`tests/cases/header_derate.lib`). `tests/test_build.py` computes the derate of the 0.70 V CI sample again from the waveform file.

## Step and abstol of a corner

`steps_per_window` and ngspice's `abstol` of each corner are chosen by measured error. `python3 -m glimmerdelay transient-study` runs eight arc points (NOR3xp33_SL A and C with the other inputs low, XOR2xp5_SL B in both side states at 16 stage delays into 0.36 fF, INVx2_R into 46 fF, MAJIxp5_R B in both side states and AOI21xp5_L A1) at each candidate and at a reference of 1,600 steps a window and an `abstol` of 1e-14. The cheapest candidate whose worst delay or slew error is within a tenth of the arc bound is taken. In `make transient-study` on a clean clone of 9b5b362, at 400 steps the worst error grew from 9.3% of the bound at 0.70 V to 11.3, 18.4, 16.7, 27.0 and 29.7% at 0.55, 0.45, 0.40, 0.35 and 0.30 V, and at 800 steps it was 1.5 to 5.7%. `abstol` moved no figure of these points by more than 0.6% of the bound between 1e-10 and 1e-13 at one step count, so every corner takes 1e-10. The chain of the driver waveform did need it: at ngspice's 1e-12 the INVx2_R chain at 0.35 V stalled in steps of 0.35 ps before its first edge, and at 1e-14 it took minutes where 1e-10 took 12 s with the same stage delays to 0.1 ps. The leakage deck is an operating point and keeps ngspice's default.

## Input edge

A real stage's output passes 50% after less than half of its 10-90% time and has long tails, which a straight ramp lacks, so tables made with a ramp make chains slow in a timing tool. Every arc deck therefore drives its input with the corner's driver waveform, the input edge of the fifth stage of a chain of INVx2_L cells in which each stage drives a capacitor of 3 fF (`shape_load_ff`, about four INVx2 input pins) and an ideal copy of its output drives the next stage. That is the edge of a stage into a capacitor, which is what a table's output transition measures, so the edge that a table is made with has the shape of the edges whose 10-90% time the tables pass on. `glimmerdelay waveform` also runs each flavour's chain of fanout four, each stage driving the next and three copies of itself. Their stage delays scale the windows of a corner, and the L chain's 10-90% time sets the edge of the pin capacitance. Each chain is first run on a guessed stage delay of 500 ps to measure it, then again with the window and step scaled from the measured delay (200 steps a stage delay, 40 stage delays an edge). The edge is read at 31 levels of its swing, from 0.2% to 99.8%, taking the running greatest share so that the Miller dip before the edge and the kick of the next stage are passed over. Times are counted in the edge's own 10-90% time from its 10% point, the rising and falling edges are averaged, and the first and last levels stand for 0 and 1. The largest share of swing between either edge and the average was 0.022 at 0.70 V and 0.023 to 0.029 at the lower corners. From 0.70 to 0.30 V the 50% point lies 0.429 to 0.466 of the 10-90% time after the 10% point, against 0.5 for a ramp and 0.393 to 0.356 for the input edge of the fanout-of-four chain, and the 1% point lies 0.162 to 0.165 before it, against 0.11 (the waveforms of `make waveforms` behind this note's library). A start ramp of half a stage delay and one of six stage delays give the same shape at 0.30 V to 0.04% (`tests/test_waveform.py`, on the fanout-of-four chain). The list is written into `config/waveforms.toml` and, as `[models] waveform`, into every signoff configuration of that one corner, so signoff drives each cell exactly as the tables were made. The median error of our 0.70 V tables against the kit's was 2.155% with a straight ramp (the build of 48fb1fd), 4.639% with the fanout-of-four edge (`make library` of fc32d73), and 2.875% with this waveform and 10-90% transitions (`make library` of 0220ddb), inside signoff's 25%. The shipped Liberty does not say with what input edge the kit's tables were made, so we read the difference as one between input edges, not as an error of either build.

## Run cache

A run's values are cached under the SHA-256 of everything the run reads: the deck text, the job's own files (the cell netlist), the content of every file the deck includes (the kit's model file and anything it includes in turn, each file once, since the sections of a `.lib` file call one another), the content of the OSDI binary, and the simulator's version lines, binary, start-up script (`spinit`) and every `SPICE*` or `NGSPICE*` variable of the environment. A model file replaced in the kit therefore misses the cache and is simulated again, and a repeated build on unchanged inputs simulates nothing. A cache hit parses the run's saved output again with the current parser and applies the run's settling check, so it gives exactly what a fresh run of the same deck would. A kit moved to another folder reruns every deck, because the deck names the model file by its path.

Each attempt runs in a folder of its own (`KEY.XXXX.part` beside the final folder) and is renamed to its final name only when its values are written whole. Every file the build writes (values, Liberty, summary, Verilog and reports) goes to a temporary name first and is renamed over the target. A build that is killed therefore leaves no half result, and two builds of one configuration on one build folder both finish with the same Liberty. A cached `values.json` that cannot be read or lacks an expected value is treated as absent and simulated again. A failed attempt keeps its `.part` folder, which the error names, and no later build reads it. These folders are not pruned, because another build may still be working in one. At the first failed run of a step the runs not yet started are cancelled. A build removes the summary of the earlier build once its settings have been read, so a build that stops part way leaves no summary for `verilog`, `report` or `pending` to read beside its Liberty.

## Configuration

Every TOML file of the settings folder (`config/` unless `--settings` names another) and every build configuration is checked on reading by `glimmerdelay/settings.py`. An unknown key, a missing key, an empty cell or corner list, a supply at or below zero and every other value outside its range is an error that names the file and the key, before any ngspice run. A build configuration names its run budget (`budget = "ci"`), a section of `config/budget.toml`. `--workers` and `GLIMMER_WORKERS` must be whole numbers of at least 1, and without either the build runs one ngspice process per core.

## Indices

The load index is the kit's x1 set (0.72 to 46.08 fF) with 0.36 fF added below, halved for drives below x1 and doubled for each doubling above it. INVx2 therefore runs from 0.72 to 92.16 fF, and NAND2xp5 from 0.18 to 23.04 fF. `max_capacitance` is the last load.

The input index is set for each flavour and corner from that flavour's own output slews. Its first point lies below the smallest output slew of any cell of the flavour at its smallest load, and its last above the largest output slew of any cell of the flavour at its largest load, so a cell driven by a cell of its own flavour is never read by extrapolation. At 0.30 V in a test build, INVx2_SL's output slews span 14.5 to 206 ps and INVx2_R's 165 to 1,457 ps, so one index for both would spend half its points where no cell of one flavour drives. A pre-pass runs every arc at both loads at two probe slews, scaled by the flavour's window, and then at the candidate last index, because the output slew into a heavy load still grows with the input slew. Near the last index it can grow as fast as the input slew, so the last index is probed again, each time at the largest output slew found there times `above`, until the output slews at the last index lie inside it (`last_rounds`, at most six probes). Points are spread geometrically with a ratio of at most 2. After the tables are run, a coverage check reads every output slew of every table of each flavour; where one lies outside its flavour's index, that index is widened and the flavour's tables are rerun once, and then the build fails.

## Refinement

Every cell centre (the middle of four grid points) is run. Where the bilinear value misses the run by more than 2.5% or 1 ps, which is half the arc tolerance of signoff, the cell gets a point in the middle of that interval. The axis is chosen from the second divided difference of the table times h^2/4 on each axis. A function that is linear in one axis has no divided second difference there, so only the curved axis is refined. The other axis is refined as well when its estimate is at least half of the larger one. Refinement runs three rounds at most. All arcs of a cell share its index, and each cell has its own `lu_table_template`, because yosys-abc rejects a table index that is longer than its template's.

After the last round every centre is compared against the full 5% or 2 ps. An arc that misses is left out of the Liberty and must stand in `signoff/pending` as `glimmer:arcs:CELL/PIN` with its error, which `python3 -m glimmerdelay pending` checks.

## Timing groups

arcs.py derives the arcs from the function by the Boolean difference. An arc with one side state is written as one timing group without `when`. An arc with several side states gets one group per state with `when` and `sdf_cond`, and a default group whose delay and transition are the largest over the states at each point. Taking the transition of the slowest-delay state would jump where two states cross (XOR2xp5 A to Y near 330 ps input and 0.36 fF at 0.70 V), which no table can follow between points. The default group's cell centres are checked like the others, against the largest of the states' runs.

## Capacitance, leakage and energy

Pin capacitance is the mean of two charges, each taken as a capacitance. The first is the charge that the input draws up to its 50% point over half the supply, because a driving cell's delay ends there. The second is the charge over the whole swing over the supply, which the arc runs measure and the build summary keeps as `swing_capacitance`. A net of real receivers takes the first charge by the end of its driver's delay and the receivers' Miller charge after it, mostly near the end of the edge. A capacitor of the first charge alone gives the driver its delay and passes on a transition that is fast for the real net, and a capacitor of the second gives a slow delay and nearly the transition. NLDM reads one capacitance for both, and the mean sets the two errors against each other along a path. The first charge is taken in a run of its own for each side state, with the input driven at the fanout-of-four slew of the cell's flavour at the corner, and the output on the first load, and the side states are averaged. That slew is the L chain's 10-90% time scaled by the flavour's stage delay over the L chain's, 50 ps for SL and 517 ps for R at 0.30 V, and it is the edge that a net of a few receivers of the flavour carries. The charge a pin draws up to its threshold grows with its input edge, because more of its own output edge passes before the threshold: XOR2xp5_SL A at 0.70 V draws 0.866 fF from a 3.8 ps edge and 0.935 fF from its 19.2 ps fanout-of-four edge, and NAND2xp5_L A 0.349 and 0.393 fF. Neither point moves when refinement adds index points. The first charge is 0.634 to 0.960 of the second in the CI builds of the tree committed as 0220ddb and 0.621 to 0.920 in the library (`make library` of 0220ddb), so the written capacitance is 0.81 to 0.98 of the charge over the swing. A capacitor of the first charge gives INVx2_R the delay it has into one real XOR2xp5_SL A pin at 0.70 V within 15%, and into NAND2xp5_L B 15.2% below the fall charge (`tests/test_second.py`). Up to its delay threshold a gate draws at least the charge it would draw without Miller, which is at least half the charge over the swing, and at most the whole of it, so the first charge of every pin of every build must lie between 0.5 and 1.05 of the second (`nldm.CAPACITANCE_BAND`, 5% for the gate capacitance, which is larger near the threshold). Each corner's report gives the range, and a pin outside it fails the report and `tests/test_build.py`. signoff compares the charge over swing within a factor of 1.35, and every signoff configuration declares the capacitance as differing, because the written value is not that charge alone. Verilog specify delays are the rise and fall delays at the input index nearest 20 ps and the fourth load of the cell's index (the last where the index is shorter), written only for the arcs that the Liberty holds. Leakage is an operating point per input state (`decks/leakage.sp`), written with `when` on the inputs, and `cell_leakage_power` is their mean. Internal power has one group per side state with `when` where an arc has several, and a group without `when` that holds the mean of the states.

signoff compares these figures only within a factor of 1.35, so each is checked at one point by a second method (`tests/test_second.py`):

| Figure | Second method | Bound |
|---|---|---|
| pin capacitance | the capacitor that gives an INVx2_R driver the 50% delay it has into the real receiving pin, NAND2xp5_L B and XOR2xp5_SL A of the CI sample at 0.70 V, against the rise and fall charge up to the delay threshold; the fall charge of NAND2xp5_L B is 15.2% above it, an expected failure under `glimmer:capacitance:threshold_match` | 15% |
| delay into real receivers | INVx2_R into four XOR2xp5_SL A and four NAND2xp5_L B pins at 0.70 V, and into four INVx2_R pins at 0.30 V, against its table at their written capacitance; at 0.30 V the table is 11.5 and 12.6% slow, an expected failure under `glimmer:receivers:delay` | 5% or 2 ps |
| charge over swing | AC input admittance integrated over the input swing at 40 levels, with the output on its transfer curve, against the charge of a 2 ns ramp | 15% |
| leakage | the drain and source currents (ideff, iseff) of every device terminal tied to VDD, for each state of XOR2xp5_SL | 5% |
| energy | at the largest load, a rising output takes C V^2 from VDD within 5%, and a falling one less than 5% of it | 5% |

BSIM-CMG reports `ids` in the device's own orientation, so a device whose drain is tied to VDD gives the wrong sign; the terminal currents do not.

## Planted faults

Nine deliberate test bugs under `tests/faults/` are planted by `signoff run signoff/ci.toml` in a copy of the project. `swapped_output_edges.patch` assigns the output rise and fall of every run to the wrong edge, and the arcs check must fail. `transition_levels.patch` measures every output transition from 30% to 70% while the header gives 10% and 90%, and the arcs check must fail. `chain_from_start.patch` measures a chain case in ngspice from its start port while OpenSTA's arrival is taken from the first stage's output, and the chain figure test of `tests/test_paths.py` must fail. `default_first_state.patch` writes the default timing group from the first side state, which signoff's arcs check accepts because it compares a default group with the range of the side states. Our own test of the written Liberty, which requires the slowest state at every point, must fail instead. `capacitance_share.patch` divides the pin's charge by the whole supply instead of the threshold voltage, which halves every pin capacitance, and the band test of `tests/test_build.py` must fail. `threshold_sign.patch` flips the sign of the threshold-shift source of the variation scheme (Device bench and variation scheme, section Variation scheme), and the threshold-shift tests of `tests/test_devices.py` must fail. `dma_m_n_swap.patch` exchanges m and n in the mean estimator of the matrix array, and the estimates of the 7x13 and 13x7 arrays against their known population must fail. `resistance_kilohm.patch` writes the series resistors in kilohm, and G_off of the uniform 7x13 array with 100 Ohm resistors must miss its hand value n / (m (1/g + R)). `bulk_into_source.patch` stamps the own solver's bulk current into the source, and the terminal-current test of `tests/test_solver.py` must fail. The fault of the later parts waits in `signoff/pending` for the part it guards.

## Run budgets

`config/budget.toml` holds the largest count of ngspice runs each step may need at one corner, in one section per budget that a build configuration names. Steps are named by corner (`tables/tt_0p30v`), and each corner's steps hold to the counts by themselves. The count is of decks the step needs, cached or not, so the gate does not depend on what an earlier build left. A step that needs more fails with its count. The CI sample at 0.70 V needs 35 pre-pass runs, 878 table runs and 10 leakage runs, and INVx2_R needs 5 pre-pass, 128 table and 2 leakage runs at 0.40 and at 0.30 V. With NAND2xp5_R and XOR2xp5_R added at 0.35 V for the timed path, that corner needs 35 pre-pass, 996 table and 10 leakage runs. The solver's CI sample at 0.50 V needs 35 pre-pass and 1,649 table runs. These CI counts are those of `make ci-library`, `ci-low` and `ci-solver` on the tree committed as 0220ddb. Pin capacitance takes one run a side state of every arc, 7 for the CI sample and 63 a corner for the library. The timed-path bench takes 8 runs a corner for the design and 4 for each flavour of each chain whose cells the corner holds. The full library needs 315 pre-pass and 102 leakage runs at every corner, and 14,054, 14,775, 14,358, 13,289, 12,651 and 12,841 table runs at 0.70, 0.55, 0.45, 0.40, 0.35 and 0.30 V (`make library` of 0220ddb, the build behind `reports/library_low.md`).
