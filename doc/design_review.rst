Design review table
===================

Each row is a failing case found against the plan, with its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet keeps its row here and stands in ``signoff/pending`` under the key given.

Plan review
-----------

The eight findings of the plan's first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Nominal delay at an unseen supply taken log-linearly between neighbouring corners comes out 14% high at 0.40 V for INVx2_R.
     - high
     - ln(delay) on a monotone cubic through all corners with a supply midpoint rule. Not built yet.
     - ``glimmer:surrogate:supply_interpolation``
   * - 2
     - A tail width within 15% was taken to imply the percentile within 15%; at 0.30 V p5 can be 19 to 27% off and pass.
     - high
     - p5 and p95 gated directly at 15%. Not built yet.
     - ``glimmer:surrogate:unseen_points``
   * - 3
     - LVF sigmas measured from the mean while ``cell_rise`` holds the nominal give optimistic late percentiles.
     - high
     - Early and late sigma about the nominal, moments carry the mean shift, OpenSTA read-back. Not built yet.
     - ``glimmer:liberty:lvf``, ``glimmer:liberty:readback``
   * - 4
     - One slew index for every flavour leaves SL cells at 0.30 V three times below the first index, and NOR3xp33_R at 0.70 V past the last.
     - high
     - Built, and widened after the second review: the input index of every cell at a corner spans the output slews of every cell in that Liberty (see case 3 below). A pre-pass sets the range and a coverage check reads every table.
     - ``tests/test_build.py`` coverage and first-index tests on the CI sample; signoff arcs on ``signoff/ci.toml``
   * - 5
     - Statistics gated at 50 samples with the normal-formula standard error fail a correct design on most seeds.
     - high
     - 200 samples, standard errors from the sample itself. Not built yet.
     - ``glimmer:montecarlo:statistics``
   * - 6
     - Real DMA switches of 4 fins lower the sigma estimate by 15 to 17% on the exact 21 x 21 network.
     - medium
     - Off gates at -0.2 V, on gates at 1.0 V, compared with ideal switches. Not built yet.
     - ``glimmer:dma:switches``
   * - 7
     - A percentile swap in shared statistics changes fit and reference alike; the threshold-sign test's slow-tail clause fails a correct design half the time.
     - high
     - Swap test reads the written Liberty at 0.35 V; the sign test shifts one device by +3 sigma. Not built yet.
     - ``glimmer:fault:percentile_swap``, ``glimmer:fault:threshold_sign``
   * - 8
     - Budgets: CI nominal tables overrun 60 minutes, draws named by cell give every instance on a path the same shift, the full library was not budgeted.
     - high
     - Built for this release: both edges in one transient, a run-count budget per step that fails the build when exceeded, run counts and seconds per step from ``make bench``, and a deck cache that makes the library run resumable. Draw names with the instance path wait for the variation scheme.
     - ``tests/test_spice.py`` budget and cache tests; ``tests/test_cli.py`` bench and runner tests just past a budget; ``glimmer:variation:scheme``

Review of the index and timing-group rules
------------------------------------------

The NLDM rules of this release were given, with the plan alone, to a reviewer who had no part in them. The reviewer ran its own ngspice decks on the kit's ``.sp`` netlists. Every finding was taken up except the third, for the reason given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A refined index written inside a table, longer than its template's, aborts yosys-abc (a 9-point ``index_1`` on a 7-point template).
     - high
     - One ``lu_table_template`` and one ``power_lut_template`` per cell, carrying that cell's refined index.
     - ``tests/test_liberty.py::test_cell_has_its_own_template_of_its_own_index``; signoff liberty (Yosys reads the files)
   * - R2
     - The default transition taken from the slowest-delay state jumps from about 18 to 87 ps for XOR2xp5_SL A to Y at 0.36 fF near a 330 ps input, where the B=0 and B=1 states cross; it misses 27% at a centre and is optimistic elsewhere.
     - high
     - The default group takes the largest delay and the largest transition over the side states at each point, and its centres are checked like the others.
     - ``tests/test_nldm.py::test_default_takes_largest_delay_and_transition_in_either_order``; signoff arcs on the XOR2xp5_SL default groups
   * - R3
     - Leaving a missed arc out of the Liberty leaves a cell that the mapper uses with no arc through it.
     - high
     - No change. A missed arc is left out and listed with its error, as the project's rules require, and no release is cut while the list holds a row. The build check fails when a left-out arc is not listed.
     - ``tests/test_pending.py::test_dropped_arc_must_be_listed``
   * - R4
     - With the index spread over all cells, the CI sample needs more runs than the plan's 750, and a pre-pass over all 63 arcs adds 252 runs.
     - high
     - The CI Liberty holds only the CI sample, so its pre-pass covers those 7 arcs (35 runs). The budget is set from measured counts (``doc/method.md``), and the CI run time is measured on a clean clone.
     - ``make bench``; ``tests/test_cli.py::test_bench_names_a_step_just_past_its_budget``; ``tests/test_cli.py::test_runner_refuses_a_step_just_past_its_budget``
   * - R5
     - The kit's xp5 and xp33 cells use 0.36 to 23.04 fF and INVx2 uses 1.44 to 92.16 fF, so one load index for all cells doubles NOR3xp33_R's slew range (1,179 ps at 46.08 fF) and halves INVx2's ``max_capacitance``.
     - medium
     - The load index is scaled by drive class: halved below x1, doubled for each doubling above. No index is copied from the shipped Liberty.
     - ``tests/test_nldm.py::test_loads_scale_with_drive``; ``tests/test_build.py::test_max_capacitance_is_the_last_load``
   * - R6
     - Raw second differences on a ratio-2 grid pick a linear axis for refinement (NOR3xp33_R at 0.30 V: 3,624 ps along load where the centre is 0.016% off).
     - medium
     - The axis is chosen from the second divided difference times h^2/4.
     - ``tests/test_nldm.py`` refinement-axis tests on tables linear in one axis
   * - R7
     - Probe slews below the final last index read the largest output slew up to 8% low at 0.30 V, which forces a rerun of every table.
     - low
     - A third pre-pass probe at the candidate last index.
     - ``tests/test_build.py::test_every_output_slew_lies_inside_every_input_index``

Second review of the plan
-------------------------

Cases found by reading the plan, each run where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - The surrogate divides by nominal delay and takes its log, but at a large slew and a light load the nominal delay is zero or negative. The case holds at 0.70 V already: the library build of this release has a cell_fall of -43.6 ps for NAND2xp5_SL at an 841 ps input and 0.18 fF. The NLDM tables carry the signed value.
     - high
     - Not built yet. The surrogate must normalise by a time that is always positive (such as input slew combined with nominal output slew) and interpolate signed delay in supply on that scale.
     - ``glimmer:review:signed_delay_scale``
   * - S2
     - Writing ``ocv_std_dev`` makes OpenSTA's normal POCV mode use it and ignore the early and late sigmas; for a lognormal delay with kurtosis 6.9 the early figure is 60% low.
     - high
     - Not built yet. A separate normal-mode Liberty per corner without the moment groups, with p5 and p95 read back from OpenSTA gated at 15% in both modes.
     - ``glimmer:review:normal_mode_liberty``
   * - S3
     - Slew ranges set per flavour while each Liberty mixes all three flavours, so an R cell can drive an SL cell past its last index. Run at 0.30 V for this table (three cells, two points each): NOR3xp33_R into 23.04 fF at a 1 ns input gives a 12.8 ns rise transition, against 1.68 ns for NOR3xp33_SL and 1.13 ns for INVx2_SL into 92.16 fF, so a range set from the SL cells alone would end near 2.1 ns. At 0.70 V the case does not show: the largest output slews of the R, L and SL cells are 692, 606 and 558 ps, and 1.25 times the SL figure still covers the R one.
     - high
     - Fixed: the input index of every cell at a corner spans the output slews of all cells in that Liberty.
     - ``tests/test_build.py`` coverage tests; ``doc/method.md`` (Indices)
   * - S4
     - Statistical tables of 45 of the 63 arcs would ship with no measured error, because validation ran on one arc per cell and flavour.
     - high
     - Not built yet. The unseen-point comparison must run on every arc, edge and corner, and only arcs with a passing result are written.
     - ``glimmer:review:every_arc_statistics``
   * - S5
     - ``ocv_skewness`` must fill every table point, but the surrogate does not predict skewness; writing zero at 0.30 V moves p5 from 0.50 to 0.29.
     - high
     - Not built yet. Skewness becomes a fitted surrogate output, and the percentiles OpenSTA computes from the written moments are gated at unseen points.
     - ``glimmer:review:fitted_skewness``

Review of the two-analysis arc deck
-----------------------------------

After the second library build showed the history effect on MAJIxp5_R, the deck was changed to run each edge from its own operating point, still in one ngspice run. The change was given, with the plan alone, to a reviewer who had no part in it and who ran its own decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - T1
     - Leakage taken as the supply current over the last tenth of the window, times the window, counts settling current as leakage. INVx2_R into 46.08 fF with the shortest window that meets the 2% rail check gives -3.29 fJ for the rising output against 0.414 fJ from a 3 ns window.
     - high
     - Leakage comes from the two operating points, the one before the edge up to the output's 50% crossing and the other analysis's after it, and the load's charge is C VDD times the output's measured swing.
     - ``tests/test_second.py::test_internal_energy_does_not_depend_on_the_window``; ``tests/test_nldm.py::test_supply_energy_by_hand``
   * - T2
     - A control-block deck can exit 0 after an analysis aborted ("Timestep too small") and still print measures from truncated data.
     - medium
     - Any line reporting a too-small time step or an aborted simulation fails the run, as every ``Error`` line already did, and every expected measure of both edges must be present. The reviewer's other case, an exit code of 1 from every control-block deck without ``quit``, did not occur with the project's decks (exit 0 in every run of the CI sample).
     - ``tests/test_spice.py::test_aborted_analysis_fails``; ``tests/test_measure.py::test_output_that_never_switches_fails_after_one_retry``
   * - T3
     - A rail check at exactly the stop time reports "out of interval" at some step-to-window ratios.
     - medium
     - Already handled: each analysis runs 1 ps past the end of the window, where the rail is checked.
     - ``tests/test_measure.py`` by-hand tests
   * - T4
     - In a Monte Carlo deck that sweeps about 20 points, a retry of the whole run with a four times longer window costs four times the deck for one slow point.
     - low
     - Not built yet. The Monte Carlo decks must retry one point and count retries in the run budget.
     - ``glimmer:montecarlo:decks``
   * - T5
     - ``reset`` after ``alterparam`` undoes the ``alter`` of the input source, so a second point would repeat the rising edge.
     - low
     - Not built yet. In a Monte Carlo deck the ``alter`` must follow every ``reset``; a falling-edge trigger that never fires makes the mistake loud.
     - ``glimmer:montecarlo:decks``

Probe of the backbone
---------------------

The backbone was probed as a new user would use it (a clean clone, bad inputs, interrupted and concurrent builds), and its code and tests were read for checks that cannot fail. Each case was fixed at its cause and kept as a test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The kit's ``7nm_TT.pm`` replaced in a linked copy of the kit by a file that ngspice cannot read: the same build exited 0, simulated nothing and wrote the old Liberty, because the cache key held the deck text but not what the deck includes.
     - high
     - The key holds the content of every included file (nested ones too), of the OSDI binary and of the simulator's version lines and binary. The settling check also runs on cached values.
     - ``tests/test_cli.py::test_replaced_model_file_is_simulated_again_and_fails``; ``tests/test_spice.py`` include, key and cache-hit tests
   * - P2
     - Two builds of one configuration on one build folder: the second read an empty ``values.json`` and crashed with a ``JSONDecodeError``. A ``values.json`` cut at 100 bytes stopped every later build with a traceback that named no folder.
     - high
     - Each attempt runs in its own folder and is renamed into place when whole. Every file the build writes goes to a temporary name first. A cached result that cannot be read is simulated again.
     - ``tests/test_cli.py::test_two_builds_on_one_folder_write_the_same_liberty``; ``tests/test_spice.py::test_damaged_cached_result_is_simulated_again``; ``tests/test_spice.py::test_two_runners_on_one_folder_agree``
   * - P3
     - ``celss = [...]`` was ignored and a full build ran. A missing key gave a bare ``KeyError``, an empty cell list a bare ``StopIteration``, and ``corners = []`` overwrote ``summary.json`` with no corners. A supply of 0 V ran ten decks before it failed. ``GLIMMER_WORKERS=abc`` gave a traceback, and a budget was found only for configurations named ``ci`` or ``library``.
     - high
     - Every TOML file is checked against a schema on reading, before any run. The build configuration names its budget. Worker counts must be whole numbers of at least 1.
     - ``tests/test_settings.py``; ``tests/test_cli.py`` configuration and worker tests
   * - P4
     - ``INVx2p5_ASAP7_75t_R`` built ``INVx2_ASAP7_75t_R`` with exit 0 and no message.
     - medium
     - The substitution is printed when the build starts and named in the report.
     - ``tests/test_cli.py::test_missing_drive_is_printed_and_reported``
   * - P5
     - ``*:*:*`` was accepted in ``signoff/pending``, which lets ``signoff run`` end in SIGNOFF OPEN with every failure listed. ``pending --build`` passed on a summary with no corners.
     - high
     - A row that could match signoff's ``reference`` or ``arcs`` check under any name, and a ``glimmer:`` row holding ``*``, cannot be read. A summary with no corners or cells, or one that cannot be read, is an error.
     - ``tests/test_pending.py``
   * - P6
     - Four tests could not fail: a centre-value test that checked numpy slicing, a run-count test that repeated the runner's own gate, a charge test whose ``or`` nearly always held, and a dropped-pin test that matched one indentation.
     - medium
     - Each calls the product: ``nldm.interpolate`` by hand on a table whose corners all differ, ``bench`` and the runner just past a budget, the supply charge of each output edge against the load's C V, and the written Liberty read by a parser that ignores layout.
     - ``tests/test_nldm.py``; ``tests/test_cli.py``; ``tests/test_second.py::test_supply_and_input_charge_follow_their_edges``; ``tests/test_liberty.py``
   * - P7
     - The input ramp was the index divided by ``slew_derate_from_library`` and output transitions were written as measured, so a library with a derate other than 1 would be wrong both ways.
     - medium
     - The input's threshold-to-threshold time is the index times the derate, and a measured time is divided by the derate before it is written or sets the index.
     - ``tests/test_measure.py::test_derated_slews_by_hand``; ``tests/test_nldm.py::test_derate_by_hand_on_a_header_at_20_80``
   * - P8
     - The report printed ``nan`` for a cell that signoff did not report and 0 for a missing run count or step time, and wrote its bound as a constant.
     - medium
     - Each is an error. The bound is read from ``config/grids.toml``, and the report says that the error of a group with several side states is the distance to the range of signoff's runs.
     - ``tests/test_cli.py`` report tests
   * - P9
     - Specify delays were written for arcs that the Liberty leaves out, and crashed on a cell whose load index has fewer than four points.
     - low
     - Specify delays come from ``nldm.specify_delays`` for the arcs the Liberty holds, at the fourth load or the last where the index is shorter.
     - ``tests/test_cli.py::test_verilog_holds_only_the_arcs_of_the_liberty``; ``tests/test_liberty.py::test_verilog_model_leaves_out_a_dropped_arc``; the two-load builds of ``tests/test_cli.py``

Review of the run cache, slew derate and configuration checks
-------------------------------------------------------------

The repairs above change the run cache, the slew derate and the reading of the settings. The change was given, with the plan alone, to a reviewer who had no part in it and who ran its own decks in a scratch folder. The reviewer confirmed the derate direction against Liberty's definition and OpenSTA's use of it, found the derate applied once everywhere, and ran a kill in the middle of a build, a symlinked model folder pointed at new content and a ``~/.spiceinit`` beside the run's own without finding a stale or half result.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - A ``.lib`` file whose sections call one another (the usual layout of a model library) runs in ngspice, but the key walked it round until "includes nest deeper than 8 files".
     - medium
     - Each included file is digested once.
     - ``tests/test_spice.py::test_library_sections_that_call_one_another_are_keyed``
   * - C2
     - A build with ``NGSPICE_MEAS_PRECISION=2`` cached 1.7e-09 s, and a later build without it was served that value instead of 1.69811e-09 s. ngspice also reads its start-up script, which was not keyed.
     - medium
     - The key holds every ``SPICE*`` and ``NGSPICE*`` variable and the digest of the simulator's ``spinit``.
     - ``tests/test_spice.py::test_simulator_variables_are_part_of_the_key``
   * - C3
     - ``loads = [5.76]`` passed the schema and the pre-pass crashed with a ``ValueError``.
     - medium
     - The load index must hold at least two points.
     - ``tests/test_settings.py`` limit cases
   * - C4
     - A kit path naming ``{corner}`` passed the schema and crashed with a ``KeyError``.
     - low
     - The field error names the kit key and the fields it may use.
     - ``tests/test_kit.py::test_kit_path_with_an_unknown_field_is_named``
   * - C5
     - A full disk gave an ``OSError`` that named no file, as a traceback.
     - low
     - A failed write names the file and ends the command with exit 2. No partial file is left.
     - ``tests/test_spice.py::test_failed_write_names_the_file``
   * - C6
     - ``.incl FILE`` runs in ngspice but was not keyed, and ``.include FILE ; comment`` made the key fail.
     - low
     - Includes are read as ngspice reads them (any ``.inc`` prefix, the first word, quotes and inline comments dropped).
     - ``tests/test_spice.py::test_include_names_follow_ngspice``
   * - C7
     - Unequal rise and fall slew thresholds were accepted, though the deck ramps both edges alike, and a derate of 0 divided by zero.
     - low
     - Both are refused.
     - ``tests/test_nldm.py::test_unequal_delay_or_slew_thresholds_are_refused``; ``tests/test_kit.py::test_derate_must_be_above_zero``
   * - C8
     - A mended parser never reached cached runs, because a hit read only ``values.json``.
     - low
     - A hit parses the run's ``output.txt`` again, and ``values.json`` marks only that the run finished.
     - ``tests/test_spice.py::test_cached_output_is_parsed_again``
   * - C9
     - ``.part`` folders of killed or failed attempts are never removed.
     - low
     - No change. They name the failure in the error and no build reads them; pruning them while another build runs could remove its work.
     - listed in the closing note of this change
   * - C10
     - A build that fails after its first corner leaves the new Liberty beside the earlier build's ``summary.json``, which ``verilog`` and ``report`` would then read.
     - low
     - A build removes the old summary once its settings have been read, so a failed build leaves none.
     - ``tests/test_cli.py::test_replaced_model_file_is_simulated_again_and_fails``
   * - C11
     - A kit moved to another folder with the same content reruns every deck, because the model path is part of the deck text.
     - low
     - No change. The deck names the model by its path, and a rerun costs time, never a wrong figure.
     - none
   * - C12
     - After the first failed run, every queued run of the step still ran before the error was shown.
     - low
     - The runs not yet started are cancelled at the first failure.
     - ``tests/test_spice.py::test_first_failure_cancels_the_runs_not_started``

Review of the device bench and variation scheme
-----------------------------------------------

The device bench, its tables and the variation scheme were given, with the plan alone, to a reviewer who had no part in them. The reviewer ran its own ngspice decks and arc runs in a scratch folder, and applied the threshold-sign fault to a copy. Findings D1, D2 and D4 changed the table from the plan's ranges and coordinates (a gate axis of -0.20 to 0.90 V in Vgs, lengths to 3 sigma).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - Stacked devices leave the gate range. In an arc of XOR2xp5_R at 0.70 V, NM2 saw Vgs = -0.413 V and Vds = -0.097 V, a table gate of -0.316 V after the exchange, and 62 of 496 time points lay outside the -0.20 V edge. MAJIxp5_R reached -0.204 V.
     - high
     - The gate axis is the midpoint gate u = Vgs - Vds / 2 from -1.10 to 1.10 V, which holds every bias of nodes within 0.10 V of the rails at 0.70 V with 0.20 V to spare for shifts.
     - ``tests/test_devices.py::test_every_bias_of_a_cell_near_its_rails_lies_inside_the_tables``, ``test_stacked_device_bias_of_an_xor2_lies_inside_the_table``
   * - D2
     - Length draws are unbounded normals, but the table stopped at 3 sigma. Over 1,000 samples of INVx2_R, 4 draws passed 1.5 nm (M2/118 gave +1.718 nm) and stopped the evaluation.
     - medium
     - Lengths to 6 sigma, with -4.5 and +4.5 sigma added, and playback at -5.25 and +5.25 sigma in the end intervals.
     - ``tests/test_devices.py::test_lengths_span_six_sigma_of_the_draws``; the playback table of the device report
   * - D3
     - The table holds the channel current ``ids``. With GIDL and gate tunnelling, the drain terminal current of nmos_rvt at Vgs = 0 V, Vds = 0.70 V is 63% above it, and 1,500 times above it at Vgs = -0.20 V. Delay is not touched (the two agree to 1e-6 from Vgs = 0.2 V).
     - low to medium
     - Not fixed. Leakage from table devices would come out low.
     - ``glimmer:devices:terminal_current``; ``tests/test_devices.py::test_table_current_against_the_drain_terminal_current_at_zero_gate`` (expected to fail)
   * - D4
     - Charges were not C1 across Vds = 0. The one-sided slopes at the Vds = 0 column gave dqg/dVds of -1.2468e-17 F at +1e-12 V and -1.2578e-17 F at -1e-12 V for nmos_rvt at 0.25 V (0.87%), 1.03% for pmos_rvt.
     - low
     - The midpoint gate is the same in both orientations, so the table carries a mirrored column at w = -10 mV made from the exchange, and the slopes at Vds = 0 are central differences.
     - ``tests/test_devices.py::test_built_tables_are_c1_across_zero_drain_voltage``, ``test_mirrored_column_keeps_the_exchange``
   * - D5
     - Adding the data files to the run key changed the key of every run, so all 20,722 cached runs of the library would have been simulated again for the same figures.
     - low
     - Data files join the key only where a job has them.
     - ``tests/test_spice.py::test_job_without_data_keeps_the_key_it_had_before_data_files``
   * - D6
     - ``Table.evaluate(0.3, 0.2, lengths)`` with an array of lengths and scalar voltages raised a broadcasting error.
     - low
     - Voltages and lengths are broadcast together.
     - ``tests/test_devices.py::test_lengths_in_a_batch_match_single_calls``
   * - D7
     - The out-of-table error named the exchanged point, not the caller's bias, and an axis error named neither the key nor the range asked.
     - low
     - The error names the caller's Vgs, Vds and L and the midpoint gate, and axis errors name their key.
     - ``tests/test_devices.py::test_outside_point_is_named_by_the_callers_bias``; ``tests/test_cli.py::test_device_settings_that_a_later_step_would_refuse_stop_before_any_run``
   * - D8
     - x0/M4/2019 and x21/M0/14 share a CRC32 and so a draw. Among 10^7 names of 200 instances, 10 devices and 5,000 samples, 6,302 pairs collide, none within one sample index.
     - low
     - ``variation.distinct`` refuses a set of names with a shared CRC32, and ``variation.sample`` applies it. The Monte Carlo decks must apply it to every name of a run.
     - ``tests/test_variation.py::test_names_that_share_a_checksum_are_refused``; ``glimmer:montecarlo:decks``

With the wider gate range, the playback showed a finding of our own. Near -0.24 V gate, BSIM-CMG's channel current stops falling with a sharp kink at 0.1 to 1 fA, and the cubic overshoots it by up to 6.6%. The current bound now holds at and above 10 fA, and the error below it is reported. Around the kink the drain terminal current is 250 to 10,000 times the channel current (D3).

Checked and found sound by the reviewer: the sign of the series gate source, pfet mirroring (the integral of the gate current equals the change of qg to 0.03%), the reverse current sign against ``i(vdrain)``, the exchange of qd and qs, slopes against finite differences on the built tables, the column order of ``wrdata`` and the inner gate axis, the bulk tied to the source (2e-7 at Vsb = 0.3 V), the Vds = 0 column against extrapolation (0.3%), the threshold methods, that the model's ``vth`` does not depend on Vgs, the planted fault (both shift tests fail on it), ``apply`` on all 18 cells with shifted arcs that simulate, and the re-reading of data files on a cache hit. The 80 mV threshold bound catches a factor of 2 or a wrong sign of the threshold, but not a factor of 2 in the constant current, which moves the threshold by about 20 mV.

Second review of the device tables
----------------------------------

The tables as revised for D1, D2 and D4 were given, with the plan alone, to a second reviewer who had no part in them. The reviewer ran 123 arc runs of the six cells at 0.70 V with every node written out, and compared the tables with ngspice at points the playback does not reach.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - Stack nodes coupled to a fast input leave the rails by far more than 0.10 V. XOR2xp5_R with A falling and B low, at 2.8581 ps and 0.18 fF, drove NM2 to Vd = -0.212 V and Vs = 0.752 V, so \|Vds\| = 0.964 V, past the 0.90 V drain axis at 45 of 536 time points. Over all runs the nodes spanned -0.28 to 1.00 V, and the midpoint gate stayed within 0.87 V.
     - high
     - The drain axis reaches 1.20 V, and the playback follows it to 1.20 V.
     - ``tests/test_devices.py::test_device_biases_of_a_fast_xor2_arc_lie_inside_the_tables`` (that arc, every device, with gate shifts of -0.20, 0 and +0.20 V)
   * - E2
     - The ends of the gate axis at small \|Vds\| were never played back. There qg of nmos_rvt was off by 0.236% of its largest value at Vgs = -1.095 V, Vds = 2.5 mV, against 0.075% inside the checked region, from the one-sided end slopes.
     - low
     - A third playback set sweeps the midpoint gate over its whole axis at \|Vds\| up to 0.20 V, half a step off the grid. It is within the bounds.
     - the playback table of the device report
   * - E3
     - Nothing checked the table's temperature. At 85 C the 25 C table of nmos_rvt is 45% low at Vgs = Vds = 0.305 V.
     - low
     - ``Table.evaluate`` takes the temperature of the caller and refuses one more than 0.01 K from the table's.
     - ``tests/test_devices.py::test_table_refuses_another_temperature``
   * - E4
     - A NaN bias or length passed the range check and came back as a NaN current.
     - low
     - Non-finite points count as outside the table.
     - ``tests/test_devices.py::test_non_finite_bias_is_refused``

Checked and found sound by the second reviewer: the exchange identities that the mirrored column rests on, against ngspice at \|Vds\| up to 50 mV (the logarithm of the current to 1e-12, qd against qs and qg to 1e-30 C), the slope of the logarithm of the current at Vds = 0 (19.463 /V in ngspice against 1/(2 vt) = 19.461 /V), slopes against central differences at about 20,000 points a type for four types, including the ends of every axis, the gate voltage of the controlled source to 8e-16 V for a pfet, errors at quarter steps, in the first 20 mV of Vds and at the length ends (at most 0.014% in current), and the 10 fA floor, which lies three decades below the smallest current that can move delay by 1% at 0.30 V.

Review of the device matrix array
---------------------------------

Before the matrix array was built to the plan, a first run showed the plan's connecting transistor failing. An nmos_slvt switch of 120 fins held at 1.0 V meets the plan's sizing (27 mS on, 1.85 nS off), but its gate tunnelling shunts every internal node to its gate. On the 21 x 21 n_R array the sigma estimate came out 230% high at 0.80 V, and at 0.20 V the DC gate current drove the internal nodes to 0.66 V. A pmos_slvt switch with the same magnitudes (-1.0 V on, +0.2 V off) leaks about 40 times less through its gate. The change (the pfet switch, the measurement, the DC check, the draws and the bounds) was given, with the plan alone, to a reviewer who had no part in it and who ran its own ngspice decks and exact-network draws in a scratch folder.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - The pfet switch's gate still shunts the internal nodes. Taken from the left terminal's current alone, the sigma estimate of the 21 x 21 n_R array at 0.80 V was 7.3% below the population's with 140 fins, 13% with 280 and 27% with 560, and 16.9% for n_SL DUTs. The shunt grows with the switch, so meeting the on-state ratio with more fins makes it worse.
     - high
     - G is taken as (G_left + 2 G_right) / 3 from both terminal currents, which cancels a shunt along a linear profile of node voltages. With it the pfet switch moves the sigma estimate by -1.0% at 0.80 V and -1.7% at 0.20 V against ideal switches (n_R), and by -0.9% and -0.2% for n_SL DUTs. The difference of the two terminals is reported in percent of G_on - G_off. The remaining switch error stands in ``signoff/pending`` (``glimmer:dma:switch_error``).
     - ``tests/test_dma.py::test_terminal_weighting_cancels_a_shunt_along_a_chain``, ``test_study_switch_on_the_strongest_duts_comes_within_2_percent_of_ideal``, the switch table of the matrix-array report
   * - F2
     - With real switches the DUTs are not at Vds = 0. At 0.20 V the centre node sits at -2.07 mV in the matrix state and +1.61 mV in the parallel state, and the population's mean gds is 5.1% above the ideal-switch run. The off-state ratio is 293 against the mean DUT but 14 against the weakest, where the plan asks for far below the weakest.
     - medium
     - No switch of this size can be 100 times below the weakest DUT at 0.20 V (s near 1) and 100 times above the strongest at 0.80 V. The ratio against the mean DUT is bound, and the ratios against the weakest and strongest DUTs and the centre node voltage are reported. The drift and the weakest-DUT ratio stand in ``signoff/pending`` (``glimmer:dma:switch_bias``). Temperatures other than 25 C are not run in this release.
     - ``test_switch_figures_against_one_switch_by_hand`` (the drift against a ladder worked from the lone switch's gate current), the switch table of the report
   * - F3
     - A fault that reaches the estimator also reaches ``dma-bounds``, which calls it. With m and n exchanged and the bounds written afresh, the 7 x 13 bound becomes 71% and the fault passes.
     - high
     - The recorded bounds are checked against the planning figures, which come from the plan and not from this code: at s = 0.1 the 95th percentile of the g0 error below 0.1% (21x21) and 0.5% (7x13, 13x7), of the sigma error from 2.5 to 3.5% (21x21) and 7 to 9.5% (7x13, 13x7), and no bound above 1% for g0 or 20% for sigma.
     - ``test_bounds_match_the_planning_figures``, ``test_recorded_bounds_are_those_of_the_command``
   * - F4
     - The bounds come from normal draws, but the gds of single-fin devices is skewed. At 0.50 V on 21 x 21 the 99.9th percentile of the sigma error over realisations of the real population is 5.9% against the normal bound of 4.6%, so a point misses with a probability of 2% where 0.1% was meant. The tabulated bounds do not grow with s (3.94% at s = 0.025 against 3.66% at s = 0.05 on 21 x 21), so taking the next tabulated s is not conservative.
     - medium
     - A bound is now the largest tabulated up to the smallest s at or above the population's own. The skew is not modelled in the bounds, and stands in ``signoff/pending`` (``glimmer:dma:bound_skew``).
     - ``test_bound_is_the_largest_up_to_the_next_tabulated_deviation``
   * - F5
     - The sample deviation leaves a sampling scatter of 4.1% (21x21) and 13.7% (7x13) at the 99.9th percentile, so a variance estimator that divides by m n in place of (m - 1)(n - 1) (a shift of -4.8% and -11%) is caught in only 80% and 41 to 51% of realisations.
     - medium
     - Each estimate of sigma is also compared with the population's residual deviation after its row and column means, which is what the estimator sees, with its own bounds from ``dma-bounds`` (0.54% at s = 0.025 on 21 x 21). The m n fault misses that bound on 11 of the 12 estimator runs. On 21 x 21 at 0.50 V the estimate is already 2.4% high against the residual and the bound is that of s = 0.1 (3.36%), so the shifted estimate (-2.5%) passes there.
     - ``test_residual_bound_catches_the_degrees_of_freedom_taken_as_m_n_on_most_runs``, and ``..._on_every_run`` kept as a strict expected failure and listed as ``glimmer:dma:residual_bound``
   * - F6
     - On a uniform array the hand values of G_on and G_off are the same number, n / (m (1/g + R)), so they say nothing of the state. At 0.20 V a resistor entered as 0.1 Ohm moves G by only 6e-5.
     - medium
     - The hand value is taken at 0.80 V, where 100 Ohm is 1.9% of a branch. Every run with ideal switches, drawn resistors included, must give back its G_on and G_off from the network of its printed gds and resistors within 100 ppm, and the uniform array with a 30% spread is set against its own network in each state.
     - ``test_g_off_of_a_uniform_array_with_100_ohm_resistors_against_the_hand_value``, ``test_dc_and_network_checks_just_past_their_bounds_are_misses``
   * - F7
     - The deck set ``vntol`` to 1e-12 V for the DC check, with a comment that the default would leave 0.2% errors. With the central difference the default changes G by at most 3 ppm, so the claim was false. The check compared G only.
     - low
     - The option is removed, which we measured to change no DC result by more than 0.02 ppm. The DC check now also compares the sigma estimate from the DC conductances with the AC one (bound 0.1%).
     - ``test_dc_check_agrees_with_ac_on_every_ideal_run`` and the DC columns of the report
   * - F8
     - The refusal of a point above s = 0.1 depends on the draw. 7x13 at 0.50 V is above 0.1 in 17% of realisations, and a pmos_rvt array at 0.50 V in 58 to 70%.
     - low
     - Not changed. The draws are fixed by the scheme's seed and the draw names, so the refusal is deterministic. A change of seed, sigma or DUT type that moves a point past 0.1 fails CI as a miss instead of passing.
     - ``test_population_past_the_small_deviation_limit_is_a_miss``
   * - F9
     - The plan's sentence "m parallel groups of n DUTs in series" reads the other way from its own definitions. Taken literally it gives G_on = m g / n, the m and n exchange. The plan's study list still gives the nfet gate voltages. The draw names of DUTs and resistors had different forms.
     - low
     - The note on the estimators states the matrix state as m groups in series, each of n DUTs in parallel. Resistor draws are named ``dma7x13/R3_4`` beside the DUT draws ``dma7x13/3_4/0``, and the two sets of one array are checked together for a shared CRC32.
     - ``test_conductances_by_hand_on_a_two_by_three_array``, ``test_every_dut_draw_has_its_own_name``

Checked and found sound by the reviewer: the second-order expansion and both derived estimators (the exact network over the prediction is 1.0006 at s = 0.01 and 1.02 at s = 0.1), g0 as an estimate of the sample mean, the 4.8%, 15.4% and 7.1% errors of the printed equation (1) on uniform arrays, AC against the closed-form network of the printed gds with ideal switches (G within 5e-6, G_on - G_off within 7e-5), ``alterparam`` with ``reset``, 13 printed digits, the uniform resistor draw and its refusal at a spread of 1/sqrt(3), and common draws across gate voltages, switches and resistor cases. The nfet switch's failure was reproduced (+227% at 0.80 V, 0.66 V on the internal nodes at 0.20 V).

Repair of the device and matrix-array benches
----------------------------------------------

A reading of the device bench, the variation scheme and the matrix array, with each case run in a scratch copy, found checks that passed a wrong result, and a probe of bad input found errors that lost earlier results or named no file. Each case was fixed at its cause and kept as a test. No bound was widened.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - An estimator that drops G_off (``g0 = m G_on / n``), with its bounds written afresh by ``dma-bounds``, passed the bench and every matrix-array test. A uniform array has G_on = G_off and cannot tell, and the planning limits of the bounds test (0.5% for g0 of 7x13 and 13x7, sigma up to 20%) were not the plan's.
     - high
     - g0 and sigma worked by hand on a 2 x 3 array of unequal conductances. The mean g0 error over the bound draws must be zero within four standard errors at s = 0.025 and 0.05, where the fault is off by -s^2 (m - 1) / (n m). The planning limits are now the architecture's figures only: g0 below 0.1% and sigma about 3% for 21x21, sigma about 8.5% for 7x13, each within 10%.
     - ``test_estimators_by_hand_on_a_two_by_three_array``, ``test_mean_g0_error_over_the_bound_draws_is_zero``, ``test_bounds_match_the_planning_figures``
   * - R2
     - The DC check allowed 1000 ppm in each state while G_on - G_off is 330 ppm of G_on on 21x21 at 0.80 V, and its sigma figure was made only where the DC G_on lay above the DC G_off, so the check vanished when the DC error was largest.
     - high
     - The DC G_on - G_off is set against the AC one on every varied run with ideal switches (0.2%, a tenth of a percent of sigma), a missing figure is a miss, and a DC G_on at or below the DC G_off is a miss of its own. On an estimator run each state must also agree within the run's g0 bound.
     - ``test_dc_g_on_at_or_below_dc_g_off_is_a_miss``, ``test_dc_difference_missing_from_a_varied_run_is_a_miss``, ``test_dc_check_of_an_estimator_run_is_held_to_its_g0_bound``
   * - R3
     - ``spice.parse`` read ``nan`` as a value, ``dma.read`` checked only the gds, and every gate was written ``abs(x) > limit``, which is false for NaN. The device bench took its worst errors with ``max``, which drops a NaN.
     - high
     - ``parse`` refuses a value that is not finite and names the folder, ``dma.read`` refuses any such value and names the run, and every gate of both benches fails on a missing or non-finite figure.
     - ``test_value_that_is_not_finite_fails``, ``test_read_refuses_any_value_that_is_not_finite_and_names_the_run``, ``test_nan_figure_is_a_miss`` (both benches), ``test_worse_of_two_errors_keeps_a_nan``
   * - R4
     - The strict expected failure of the 13x7 exact draw stopped at its sigma figure, so a variance divided by m n (residual error -10.4% against 2.36%) still failed as expected.
     - medium
     - Each figure of each array is its own test case, and only the 13x7 sigma figure is the listed miss.
     - ``test_estimators_on_the_exact_network_within_the_recorded_bounds``, ``glimmer:dma:exact_draw_13x7``
   * - R5
     - The bench asked only that bounds exist, so with the bound run's quantile changed to 50 it exited 0 while ``dma-bounds`` called the bounds stale.
     - medium
     - The bench recomputes the bounds from ``bounds_run`` before any run and refuses settings that do not hold them.
     - ``test_bad_dma_config_stops_before_any_run_and_keeps_the_summary[stale-bounds]``
   * - R6
     - The 3-sigma shift test asked only for a fall 2% slower, so a shift ten times too small passed.
     - medium
     - The expected slowdown is worked from the table current of the shifted pair, and the bound lies between it and those of half and twice the shift.
     - ``test_threshold_shift_of_3_sigma_on_one_pull_down_slows_the_fall_at_0p35_v``, ``test_fall_slowdown_by_hand_of_a_subthreshold_pair``
   * - R7
     - The constant-current criterion was stored as 352.5 nA for L = 20 nm, and the report wrote its width and length as fixed text.
     - low
     - 100 nA and the fin width are stored, the criterion follows the configured length, the width is checked against 2 hfin + tfin of the model cards, and the report text comes from the settings.
     - ``test_constant_current_is_100_na_times_fin_width_over_length``, ``test_fin_width_is_2_hfin_plus_tfin_of_every_model_card``, ``test_report_gives_the_configured_criterion``
   * - R8
     - Figures in the pending list and the notes came from runs not kept, and the 80 mV model-vth bound was set from the run it gates.
     - medium
     - The skew row is made by a test on table gds realisations, the bulk and leakage figures by tests of their own, the asinh comparison and the switch claim are removed, and the model-vth bound is a third of the model's vth, the share under which twice, half and the negative of any passing threshold fail.
     - ``test_bounds_hold_over_realisations_of_single_fin_gds`` (``glimmer:dma:bound_skew``), ``test_source_bulk_voltage_stays_within_the_playback_bounds``, ``test_drain_terminal_current_exceeds_the_channel_current_below_the_floor``, ``test_threshold_against_the_model_vth_catches_a_factor_of_two_or_a_sign``
   * - R9
     - Both benches deleted their summary before the run, and a missing variation sigma or a budget below the run count stopped them after it, losing the earlier result. The budget error named no file.
     - medium
     - The sigma of every varied DUT model and the run count of every step are checked with the settings. A bench replaces its summary and tables only once every run has passed, and a budget error names the file and key.
     - ``test_dma_without_the_sigma_of_its_dut_model_stops_before_any_run_and_keeps_the_summary``, ``test_bad_dma_config_stops_before_any_run_and_keeps_the_summary[budget]``, ``test_device_budget_past_its_count_stops_before_any_run_and_keeps_the_summary``
   * - R10
     - A matrix-array gate of 5.0 V was accepted and the run was still going after 300 s.
     - medium
     - Every DUT and switch gate must lie on the gate axis of the device tables named by ``devices``, and the DC span on their drain axis, before any run. The device bench's own sweep ranges have no such limit, because the kit states no safe bias, and stand in ``signoff/pending`` as ``glimmer:devices:bias_limit``.
     - ``test_bad_dma_config_stops_before_any_run_and_keeps_the_summary[gate-5V]`` and its neighbours, ``test_dma_gate_just_inside_the_tables_is_taken``
   * - R11
     - A build folder that could not be written gave a PermissionError traceback and exit 1, the code of a figure past its bound.
     - medium
     - The runner turns a failed folder or file write into a write error naming the path, and every command exits 3 for it.
     - ``test_file_in_place_of_a_folder_fails_to_write``, ``test_refused_run_folder_fails_to_write``, ``test_dma_build_folder_that_cannot_be_written_is_named_with_its_own_exit_code``
   * - R12
     - Cross-section errors of the device settings and an unknown flavour named neither file nor key.
     - low
     - The device bench names its settings file and key in every error, as the matrix array does.
     - ``test_bench_settings_error_names_the_file_and_the_key``
   * - R13
     - ``*:dma:study`` and ``gl*:arcs2:x`` were taken as pending rows, so a pattern in NAME covered the project's own rows.
     - medium
     - A NAME pattern that matches the project's name is refused.
     - ``test_own_key_with_a_star_fails``
   * - R14
     - A killed build left ``.part`` run folders for good, and ``WORKERS=N`` was read by make but not by the Python commands.
     - low
     - A ``.part`` folder carries its host and process, and the next build on that host removes it once the process has gone. ``GLIMMER_WORKERS`` is the one name, and make refuses ``WORKERS`` on its command line.
     - ``test_part_folders_of_ended_builds_are_removed``, ``test_no_workers_stops_the_dma_bench``

Review of the solver, input edge and corner configurations
----------------------------------------------------------

The plan's second round changed three parts: the own solver became a second backend of the characteriser, checked by signoff on a solver-built library at 0.50 V, every arc deck gained a driver waveform per corner, and each corner gained its own signoff configuration. A reviewer with no part in the change got the requirements and the whole plan, and reported five faults from reading, arithmetic and short ngspice runs. The plan took all five, and none eased a requirement. The rows keep the plan's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 9
     - A driver waveform taken from one INVx2_L stage driven by a ramp at the middle of the slew index. At 0.70 V a 120 ps or 300 ps ramp gives a 50% point 0.52 or 0.57 slews after the 10% point, later than a ramp's 0.50, while stages inside a chain give 0.33 to 0.41 from 0.30 to 0.70 V. The tables would fall back to the ramp case that put paths 4.0 to 9.9% off.
     - high
     - Built. The shape is the input edge of the fifth stage of an INVx2_L fanout-of-four chain, independent of the slew index, written by ``glimmerdelay waveform`` into ``config/waveforms.toml`` and driven by every arc deck. At 0.30 V its 10%, 50% and 90% times from start ramps of half a stage delay and of six differ by 0.04%. The timed-path bench that measures what it does to paths is not built yet.
     - ``tests/test_waveform.py``: ``test_chain_edge_does_not_depend_on_the_ramp_that_starts_it``, ``test_deck_drives_the_declared_list_scaled_to_one_slew``; ``glimmer:paths:sta``
   * - 10
     - ``ci_low.toml`` holds 0.40, 0.35 and 0.30 V, but ``[models] waveform`` is one list a configuration, so two corners would be re-simulated with another corner's edge. At the largest slew and smallest load a shift of 0.001 slews is 10% of the delay.
     - medium
     - Built. One CI configuration a low corner (``ci_0p40v``, ``ci_0p35v``, ``ci_0p30v``), each declaring its own corner's waveform, which ``glimmerdelay waveform`` writes into every configuration of that one corner. Their LVF groups wait for the LVF writer.
     - ``make test`` runs the three configurations; ``test_every_signoff_configuration_declares_its_corners_waveform``; ``glimmer:liberty:lvf``
   * - 11
     - CI budget. The 0.70 V step was planned at 750 runs and needs 1,853, low corners need about 800 runs an arc, the solver batch at one point a cell needs 600 ngspice runs, and three more signoff configurations follow. At 0.5 s a run the total came to 59 minutes before the solver runs.
     - high
     - Monte Carlo in CI cut to 12 points at 200 samples, and the solver batch against ngspice Monte Carlo on INVx2_R alone in CI. The solver's CI step has its measured run counts in ``config/budget.toml`` (section ``ci_solver``). The Monte Carlo counts are not built yet.
     - ``make bench`` (the solver's CI sample, 85 s of characterisation on two cores in the clean-clone CI of ddd5c5d); ``glimmer:transient:throughput``
   * - 12
     - The unseen supplies (0.325, 0.375, 0.425, 0.50, 0.62 V) were the midpoints of the corner intervals, which the supply refinement runs and may turn into corners, so the gate would test fit points.
     - medium
     - Unseen supplies a third of the way into each interval (0.317, 0.367, 0.417, 0.483, 0.60 V), moved if a corner or midpoint reaches them, with a test that the unseen set is disjoint from every fit and refinement point. Not built yet.
     - ``glimmer:review:unseen_supplies``
   * - 13
     - A solver retry with a window four times longer kept the step count, so the step grew fourfold. For an RC edge, backward Euler errs r / ln(1 + r) - 1 in the 50% time (1.5% at r = 0.03, 5.9% at r = 0.12), and in a batch the fastest sample is about twice as fast as the nominal.
     - medium
     - Built. The step bound is the stop time of the first window over ``steps_per_window``, so a retry keeps the step and takes more of them, and each step is also held to a local truncation-error bound at every node that no source drives.
     - ``tests/test_solver.py``: ``test_a_retry_keeps_the_step_of_its_first_window``, ``test_a_deck_that_needs_a_retry_against_ngspice``, ``test_rc_step_against_its_closed_form``

The reviewer also confirmed that the kit's BSIM-CMG shows no body effect (Id unchanged to six digits for Vsb from 0 to 0.2 V), so tables over Vgs, Vds and L serve stacked devices, and warned that GIDL flows into the bulk (6.0 of 16.5 pA at 0.70 V). The solver stamps the bulk current into the bulk node, which ``test_terminal_currents_of_a_device_against_ngspice`` checks against ngspice.

Review of the own solver
------------------------

The solver as first committed was given, with the plan alone, to a reviewer who had no part in it and who ran its own decks against ngspice in a scratch copy. Every finding was fixed at its cause. The last paragraph gives what the reviewer found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - V1
     - 14 of 15 arc points of NAND2xp5_L and XOR2xp5_SL never finished: at about 25 ps the step of NAND2xp5_L A with B = 1 at 10 ps and 0.72 fF fell to 1e-160 s. Newton stopped within vntol + reltol |v| (0.54 mV with the reltol of 1e-3 then set), and handed the next step the charge of the iterate before its last update. Each step then moved the stack node by that update, which the truncation-error estimate (0.05 mV) read as error at any step length.
     - high
     - The charges handed on are carried to the updated voltages by their slopes, Newton's tolerance at 1 V must lie a decade below ``lte_mv`` (checked with the settings), and a step more than 40 halvings below the window step fails the run with its deck and time.
     - ``test_a_stacked_cell_against_ngspice_within_a_count_of_steps``, ``test_newton_tolerance_must_lie_a_decade_below_the_truncation_bound``
   * - V2
     - INVx2_R at 5 ps and 46.08 fF lost ``idle_a`` and ``idle_b``: the solver's first samples were 0, 3, 9 and 20 ps, so ngspice's ``avg`` over 10 to 20 ps had one sample and failed, also on the retry. At 300 ps the window held two samples and ``idle_a`` was 7.8% off ngspice.
     - high
     - The steps land on every ``from``, ``to``, ``at`` and ``td`` time of the measures that follow a ``tran``.
     - ``test_steps_land_on_the_windows_of_the_measures``
   * - V3
     - A supply of 1.3 V (past the tables' 1.2 V) failed as an operating point that does not converge at 84.6%, and a floating node or two parallel sources as one at 0.391%, where ngspice names the node of the singular matrix.
     - medium
     - The failure now says whether a device bias left its table or the matrix was singular. It does not name the device or the node, as ngspice does.
     - ``test_an_operating_point_that_fails_says_why``
   * - V4
     - ``gnd`` was taken as a node of its own (a divider gave 1.000 V where ngspice gives 0.500 V), and ``2a`` as 2 F.
     - low
     - ``gnd`` is ground and ``a`` is atto, as in ngspice.
     - ``test_atto_and_gnd_are_read_as_spice_reads_them``
   * - V5
     - ``alter`` changed the caller's decks, so a second solve of the same decks started from the falling edge.
     - low
     - ``solve`` works on copies.
     - ``test_solving_twice_gives_the_same_result``
   * - V6
     - Checks that could not fail: only INVx2 was compared with ngspice, the batch test used RC decks alone, and the terminal-current test left out the gate.
     - medium
     - A NAND2xp5_L arc is compared with ngspice, a batch of NAND2xp5_L decks with the same decks alone, and i(vg) with ngspice.
     - ``test_a_stacked_cell_against_ngspice_within_a_count_of_steps``, ``test_a_batch_of_cell_decks_gives_each_what_it_gives_alone``, ``test_terminal_currents_of_a_device_against_ngspice``

The reviewer found sound: the largest step (exactly the stop time over the scale and ``steps_per_window``), the edge bound (the 10-90% time over 50), a retry's step (finer, never coarser), charge (the sum of h i over the sources equals the load's C dV to 5e-25 C), batches bit-identical to single runs, INVx2_R against ngspice (delay within 0.36%, slew within 0.70%), leakage of the three CI cells in all ten input states (within 0.53%), ``measure.py`` on new cases, the Jacobian test and the netlist errors. In an on device the table's i_d + i_s is 0 while i_g is not (5.6e-14 A a fin at Vgs = Vds = 0.5 V), which leaves charge balanced to 1e-24 C over a run.

Review of the driver waveform and the low corners
-------------------------------------------------

The change that added the driver waveform, the low corners and the transient study was given to a reviewer who had no part in it, with the code alone. The reviewer read the diff and ran short Python cases against it, but no library build. Every finding below was fixed, except the last part of W10.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - W1
     - The waveform file was written first and read back after, and the command was put between quotes unescaped. A ``--settings`` path with a quote left a file that no command could read, with every other corner lost.
     - high
     - Every corner is written again from its values with escaped strings, and the new text must read back with its points before it replaces the file.
     - ``test_a_command_with_quotes_and_backslashes_reads_back``, ``test_points_that_cannot_be_written_leave_the_file_unchanged``
   * - W2
     - The declaration in a signoff configuration left the rows of a waveform over several lines behind, missed a ``[models]`` header with a comment, and was checked only after the file was written.
     - medium
     - The waveform key is removed with all its lines, the header is matched with a comment, and the new text must read back with the new list and every other value unchanged before it is written. A garbled configuration is an error that leaves it as it was.
     - ``test_a_waveform_over_several_lines_is_replaced_whole``, ``test_a_garbled_configuration_is_an_error_and_left_as_it_was``
   * - W3
     - ``waveform --settings`` with another folder rewrote the project's signoff configurations with that folder's waveform.
     - medium
     - Only the default settings declare into ``signoff/``. Another folder declares where ``--signoff`` names.
     - ``test_the_command_writes_the_corner_and_declares_it_in_the_folder_it_is_given``
   * - W4
     - The falling input was scaled between the rising input's shares, so with 20% and 70% slew thresholds a 100 ps slew measured 147.3 ps on the falling input. The kit's 10% and 90% hide it.
     - medium
     - The falling input is scaled between 1 - upper and 1 - lower.
     - ``test_both_input_edges_meet_uneven_thresholds_and_the_derate``
   * - W5
     - ``make transient-study`` passed when a corner other than the last chose no candidate.
     - medium
     - The target fails once every corner has run.
     - none (a make target)
   * - W6
     - A corner with ``abstol`` put an ``.options`` card into every deck, which the own solver refuses, so a solver build at 0.70 V or a low corner failed on its first deck.
     - medium
     - Decks of the plain netlists carry no ``.options`` card, because ``abstol`` is ngspice's.
     - none (no solver build runs at such a corner yet)
   * - W7
     - A reference corner with ``window_ps`` and no ``window_ps_per_ff`` crashed ``corner_of`` with a ``KeyError``.
     - low
     - It is a configuration error that names the corner.
     - ``test_badly_scaled_corner_is_an_error``
   * - W8
     - The all-corner report read the present waveform file, not what the build used, and printed ``None`` or 0 s for a step missing from the summary.
     - low
     - The build records each corner's waveform entry in its summary, which the report reads, and a missing step count or time is an error.
     - ``test_corners_report_refuses_a_build_that_recorded_no_waveform``
   * - W9
     - The study's docstring said failed runs are not retried, though every arc run gets one retry in a longer window, and a failed run printed no progress.
     - low
     - The docstring says so, and every run prints its progress.
     - none
   * - W10
     - Tests: the order test of the study ran one input twice, the deck test ran only at a derate of 1 with 10% and 90%, the shape test did not compare the two departures, and no test ran ``build_waveform``, ``transient_study`` or the failure paths of the two writers.
     - low
     - The order tests give unequal figures in both orders, the deck is tested at a derate of 0.5 with 20% and 70%, the departures are compared, and the command and both writers are tested. ``transient_study`` itself is run by ``make transient-study`` alone.
     - ``tests/test_transient_study.py``, ``tests/test_waveform.py``

Review of the timed paths
-------------------------

The third round of the plan's review specified the timed-path bench and found that OpenSTA's case analysis does not give a sensitised path its slews. The finding is built as the plan fixed it. Rows 15 to 18 of that round concern the normal-mode Liberty, the path Monte Carlo and the CI budget, and join this table with their parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 14
     - Case analysis gives the sensitised path the right delays but not its slews. OpenSTA 3.1 takes a driver pin's slew over every timing group of the input pin, including groups whose ``when`` is false and the default group, and ``set_disable_timing`` cannot remove a group of the path's own pin. XOR2xp5_SL A to Y falling into 4 fF at 0.70 V is 25.5 ps with B low and 44.5 ps with B high, which puts the next INVx2_SL stage 26% slow.
     - medium
     - Built. The gated arrival comes from a copy of the library in which each path instance has a cell of its own, named by pin and side state, that keeps only the timing group its vector makes true. OpenSTA's arrival on the library as written, under the same case analysis, is reported beside it as an upper bound.
     - ``tests/test_libread.py`` (the copy keeps exactly the true group of a cell whose groups all differ); ``make ci-paths`` at 0.70 and 0.35 V

Review of the pin capacitance to the delay threshold
----------------------------------------------------

The first timed-path runs found OpenSTA 15 to 20% slow at 0.70 V because the pin capacitance counted the receiver's Miller charge, most of which comes after the driver's delay ends. The change took the capacitance as the charge up to the input's delay threshold. A reviewer with no part in it got the plan and the change, and ran two-stage ngspice cases at 0.70 and 0.30 V in which a driver feeds k real receivers, or a capacitor of k times the pin capacitance whose edge is copied onto one receiver, with fanouts 1 to 8. The rows give the reviewer's figures and then what the project did.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - Above fanout one the threshold capacitance makes the two-stage model fast: NAND2xp5_L into four INVx2_R at 0.70 V is 12.8% fast over both stages, XOR2xp5_SL into eight 16.8% fast, and all 288 cases at 0.70 V lie between -16.8% and -0.2%. A bench of 0.5 fF nets cannot see it.
     - high
     - The design gained outputs whose majority net fans out to nine pins besides its port load. On the whole path, where the edges are the cells' own, OpenSTA stays on the slow side: the CI builds give +3.5% at 0.70 V and -2.3% at 0.35 V with the majority net on the worst path. The two-stage figures isolate the capacitance alone, with the driver's real edge fed to the next stage, so they stand as a measured weakness of one number a pin.
     - ``make ci-paths``; the path bench of ``make library`` at every corner
   * - C2
     - At 0.30 V the threshold capacitance gives the driver's delay within 0.3% but the net's slew 48% fast (XOR2xp5_SL into eight INVx2_R), so a check of delay alone passes what the next stage gets wrong.
     - high
     - The delay-matched test checks the definition only. The gate is the whole-path bench, whose delays carry every slew along the path, at every corner down to 0.30 V.
     - the path bench of ``make library``
   * - C3
     - The point of the measurement, the second index slew, is a grid position that differs a flavour (6.40, 8.44 and 8.71 ps at 0.70 V) and moves when refinement adds a point. The threshold capacitance of NAND2xp5_L A rises from 0.345 to 0.475 fF between 3.3 and 305 ps.
     - medium
     - The input is driven at the smallest output slew of the cell's flavour, the edge of a lightly loaded net, which refinement does not move. The choice was made with the bench's figures in view: on the CI builds with the fanout-nine design, the corner's driver slew as the point gave +9.8% at 0.70 V, the second index slew +5.5% and the smallest output slew +3.5%, and -1.2%, -1.6% and -2.3% at 0.35 V.
     - ``tests/test_second.py``: ``test_threshold_capacitance_matches_the_delay_of_a_real_receiver``; ``make ci-paths``
   * - C4
     - The mean of the threshold capacitance and the charge over the swing kept the two-stage model within -3.9 to +3.0% at 0.70 V and -2.8 to +2.9% at 0.30 V over fanout 1 to 8.
     - medium
     - Not taken. On the whole-path bench with the majority net at fanout six, the mean gave +14.2% at 0.70 V and +12.0% at 0.35 V, the charge over the swing +25.2% and +24.3%, and the threshold capacitance +3.7% and -2.7% (CI builds of 26fb906 with the capacitances rewritten, before the point of C3 moved).
     - the bench runs named
   * - C5
     - Net switching power comes from the pin capacitances, so it drops 25 to 35% against the charge over the swing (NAND2xp5_L A 0.361 against 0.509 fF), which signoff's per-cell energy check cannot see.
     - medium
     - Not fixed. The charge over the swing stays in every build summary beside the written value, and no power check of a net is built.
     - ``glimmer:power:net_switching``
   * - C6
     - signoff's capacitance comparison is declared as differing everywhere, and the delay-matched test runs at one point, so a pF-fF slip, a swapped pin or a threshold share of 1 would ship.
     - high
     - Every pin of every build must lie between 0.5 and 1.05 of its charge over the swing, a band that follows from the Miller charge being at most the gate-drain capacitance times the swing. Each corner's report checks it, and a planted fault that halves every value must fail the test.
     - ``tests/test_build.py``: ``test_capacitance_band_of_every_pin_of_the_ci_builds``; ``tests/test_nldm.py``: ``test_capacitance_band_limits_on_either_edge``; fault ``capacitance_share.patch``
   * - C7
     - The two-stage model drives the second stage with the real edge, not the corner's waveform, so its figures are the capacitance's share of the error and not OpenSTA's whole error.
     - low
     - Taken as stated; the whole-path bench gives OpenSTA's whole error.
     - none

Review of the transition thresholds and the pin capacitance point
-----------------------------------------------------------------

The chain of the timed-path bench, thirteen SL stages with one extra NAND2xp5 B pin and 0.3 fF of wire on every net, was 10.6 to 15.2% fast in OpenSTA at 0.30 to 0.45 V, and 10.8 to 11.9% without wire at 0.55 and 0.70 V. Its nets' slews were 15 to 30% below ngspice's. The change measures transitions from 20% to 80% of the swing with a derate that makes a library transition the 10-90% time of an edge of the corner's driver waveform, takes the pin capacitance from an edge of the flavour's fanout-of-four slew instead of its smallest output slew, and probes the last input index until the output slews there lie inside it. A reviewer with no part in it got the plan and the change, and ran chains and single nets in ngspice and OpenSTA 3.1 on the changed libraries of six SL cells at 0.30 V, three R cells at 0.35 V and the CI sample at 0.70 V, and on capacitor-loaded decks of its own for R and L.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - X1
     - An earlier form measured transitions from 10 to 50%. OpenSTA's effective-capacitance calculators failed on nets with parasitics, wire-loaded nets read 15 to 22% slow and R and L chains overshot.
     - high
     - Dropped.
     - that form's review runs
   * - X2
     - Nets of many real receivers are still fast. A 13-stage INVx2_SL chain of fanout four at 0.30 V is 16.7 and 16.4% fast, a chain with eight extra NAND2xp5_SL B pins a net 25.7 and 25.4%, an INVx2_R chain of fanout four at 0.35 V 10.6 and 10.0%, and a mixed net of fanout nine at 0.70 V 16.1 and 15.9%. Each INVx2_SL receiver draws 0.776 fF up to the net's 80% point with one receiver and 1.121 fF with nine, against 0.750 fF written, so a capacitor of the written load reaches 80% 28 to 41% early at fanout four and nine.
     - high
     - None in NLDM. The pin capacitance gives the driver's delay within 2.2% for one to nine receivers, and no single value gives both the delay and the slew. Liberty's CCS receiver capacitance holds two values a pin, and whether OpenSTA's default calculator reads it was not checked. The cases stand as a measured weakness, and none of these nets is in the bench.
     - ``glimmer:receivers:fanout``, ``glimmer:receivers:transition``; ``tests/test_second.py::test_transition_into_real_receivers_is_the_table_s`` (xfail), ``test_delay_into_real_receivers_is_the_table_s``
   * - X3
     - The plan's edge study plays recorded edges back beside the waveform of the same 10-90% time, while OpenSTA reads the tables at the edge's 20-80% time over the derate, which differs from the 10-90% time by -18 to +11% on real nets. For R at 0.35 V with the INVx2 probe, the four-receiver control is +15.0% at the same 10-90% time and +0.8% at the library transition, and a slow-input edge +30.0% and +17.0%.
     - high
     - The edge study, its limits and its control are stated in the library transition. The study is not built yet.
     - ``glimmer:edges:study``, ``glimmer:edges:input_limit``, ``glimmer:edges:wire_limit``
   * - X4
     - Wire-loaded R nets moved slow. At 0.35 V a chain with 3 fF of wire and one receiver a net is 10.2 and 10.3% slow, and with 1 fF 5.2 and 5.6%. An SL chain at 0.30 V with 3 fF went from +1.5% to +4.9%.
     - medium
     - No change. 3 fF on one receiver is past the largest wire share of the plan's study (300%). The wire limit waits for the study.
     - ``glimmer:edges:wire_limit``
   * - X5
     - A pin's capacitance is taken at its own flavour's fanout-of-four slew, but a net's edge comes from its driver. SL pins driven at R's 517 ps slew at 0.30 V draw 4 to 12% more (NAND2xp5_SL B 0.342 against 0.305 fF).
     - low
     - No change. The bench's mixed chain drives SL pins from R stages and passes at every corner.
     - ``chain_mixed`` in ``config/paths.toml``
   * - X6
     - The last index holds NOR3xp33_SL A's largest rise transition at 0.30 V by 0.5% (2171.9 against 2182.06 ps), and the slope of output slew against input slew there is 0.15 to 0.41, not near 1, so repeated probing was not needed for that reason.
     - low
     - The reason is stated as the growth of the output slew with the input slew. The coverage check keeps every table's output slews inside the index. A Liberty written between corners, which could read past the last point, is not built.
     - ``tests/test_nldm.py`` last-index tests; the coverage check of every build
   * - X7
     - INVx2's load index starts at 0.72 fF at every corner while NAND2xp5 pins are 0.27 to 0.40 fF, so one such receiver is read by extrapolation, and no input pin carries ``max_transition``. Both were so before the change.
     - low
     - Listed.
     - ``glimmer:liberty:load_floor``, ``glimmer:edges:input_limit``
   * - X8
     - Later runs: the 20-80% header left the kit's and put the design at 0.30 V 12.05% slow. Transitions went back to 10-90% with a derate of 1, a capacitor-loaded driver waveform and the mean of both charges.
     - high
     - Replaced (Review of the loaded waveform and the mean capacitance).
     - ``tests/test_build.py::test_written_header_is_the_kit_s``; ``reports/paths.md``

Checked and found sound by the reviewer: OpenSTA with SPEF nets of 0.1 to 10 kOhm and 1 fF on the 20/80 header read -0.8 to -2.3% against ngspice with the default calculator, and all six calculators gave 421 to 429 ps against 426.6 ps at 1 kOhm; the change's own chain reproduced at -8.6 and -7.7% with the extra outputs open; slow starts of 400 and 1500 ps on that chain read -0.8 to -4.1%; light nets read +2.9 to +3.2% at 0.70 V, -2.4 to -2.8% at 0.35 V and -1.4 to -3.8% at 0.30 V; NAND2xp5 B draws 0.307 to 0.323 fF in place against 0.304 and 0.319 fF written, and the largest overestimate, INVx2_R at 0.70 V with one receiver (+3.5%), moves the driver's delay by 0.7%; the median error against the kit's 0.70 V tables is 6.1% over delays and slews (7.4% delays, 4.8% slews); the derates 0.6961 and 0.6359 follow from the waveform points. Not run by the reviewer: the sensor design, the corners from 0.40 to 0.55 V, real R and L libraries at 0.30 V, LVF and signoff.

Review of the loaded waveform and the mean capacitance
------------------------------------------------------

The change measures transitions from 10% to 90% with a derate of 1, as the kit's header gives them, drives every arc deck with the edge of an INVx2_L stage into a 3 fF capacitor, and writes each pin's capacitance as the mean of its charge up to the delay threshold and its charge over the swing. A reviewer with no part in it got the plan and the change, and timed chains of real cells in OpenSTA 3.1 against ngspice on the change's 18-cell libraries at 0.30, 0.35 and 0.40 V: chains of INVx2, NAND2xp5, NOR3xp33 and AOI21xp5 with three or eight extra receivers a net, alternating flavours, 5 and 20 fF of wire, slow starts near the top of the index, and one light receiver a net, 65 runs in all. The reviewer also retimed the bench's own sensor and chain cases with only the pin capacitance rewritten.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - W1
     - Nets of four or nine real receivers are still fast. Same-flavour chains are 9.2 to 13.4% fast at 0.30 to 0.40 V (SL with nine receivers at 0.30 V -13.4 and -12.5%, R with four -10.7 and -9.9%), and 17 of 20 such runs are past 10%. A chain with one light receiver on two of its nets is -9.1 to -11.1%.
     - high
     - Not mended, and listed. The bench's gated cases are light nets, and the weight study of W4 shows that no single capacitance serves both.
     - ``glimmer:receivers:fanout``
   * - W2
     - Chains of alternating flavours are fast: SL driving R -16.6 and -15.8% at 0.30 V and -14.5 and -13.4% at 0.40 V, R driving SL -11.6 and -12.0% at 0.30 V. An SL stage after an R stage is 42.6 to 50.0% fast in delay at 0.30 V.
     - high
     - Not mended. The bench now holds a chain of R, SL and L in turn, which passes at every corner (worst -8.39% at 0.30 V) while its SL XOR2xp5 behind an R stage is 37.4 to 40.5% fast. One table cannot serve both edge shapes that such pins see.
     - ``chain_mixed`` in ``config/paths.toml``; ``glimmer:receivers:flavour_mix``
   * - W3
     - 120 of 439 stages on real nets lie within 5% or 2 ps. The first stage, fed by the waveform itself, is 7.3 to 10.9% slow in delay and 14.1 to 24.7% fast in slew on nets of four and nine receivers.
     - high
     - Listed. The written capacitance trades a stage's delay against the slew it passes on, so paths pass where the two errors cancel.
     - ``glimmer:receivers:delay``, ``glimmer:receivers:fanout``
   * - W4
     - On the same tables, the 65 runs are -29.0 to -10.5% with the charge up to the threshold alone, -16.6 to -0.3% with the mean, -10.4 to +4.9% three quarters of the way to the charge over the swing, and -4.3 to +9.8% with the charge over the swing. The last puts the sensor design at 1.3 fF 12.0 to 14.9% slow, and three quarters 10.6%.
     - medium
     - The mean is kept. It was chosen after bench runs at 0.30 and 0.35 V, so the bench at those corners is no independent check of it.
     - ``reports/paths.md``; ``glimmer:receivers:fanout``
   * - W5
     - A rising net of real receivers at 0.30 V passes 50% 0.28 to 0.34 of its 10-90% time after its 10% point (falling nets 0.31 to 0.71), against 0.466 for the waveform. INVx2_SL fed such a net takes 88.5 ps, and fed the waveform of the same 171.5 ps 10-90% time 69.1 ps. The edge study's four-receiver control cannot pass against a capacitor's edge.
     - high
     - Not mended. The rising and falling nets of one chain differ by up to 0.26 of their slew in the 50% point, which one averaged shape cannot serve. The edge study is not built.
     - ``glimmer:edges:study``
   * - W6
     - A nodeset of every net's logic level let the 0.40 V sensor deck that had stopped at its operating point run, and the found point was that state. The 0.70 V bench of the full library then stopped at the operating point of a deck with the nodeset.
     - medium
     - The path deck takes ``noopiter`` and no nodeset. Both decks run.
     - ``tests/test_paths.py::test_decks_whose_first_newton_solve_failed_find_their_operating_point``
   * - W7
     - The header of the waveform file and the small settings case still called the waveform the edge of a chain of fanout four.
     - low
     - Reworded.
     - none
   * - W8
     - The plan still takes pin capacitance from the charge over the swing and leaves the receiver effect to the timed-path bench.
     - low
     - The method note states the rule that is kept. The plan is not changed here.
     - none

Checked and found sound by the reviewer: every written header equals the kit's twelve shipped TT headers in thresholds, derate (the literal 1) and units; every written capacitance is the mean of the two charges to six digits, and the charge up to the threshold is 0.621 to 0.904 of the charge over the swing; INVx2_R and INVx2_SL into a capacitor agree with their tables within 1.0% in delay and 0.3% in slew; chains with 5 and 20 fF of wire read -3.1 to -9.3%; slow starts near the top of the index read -0.3 to -8.7%; a single NAND2xp5 pin read below the first load point is within 2 ps; the loaded chain deck and the waveform code. Not run by the reviewer: XOR2xp5 and MAJIxp5 stages, the L flavour on a path, corners above 0.40 V, three falling starts that stalled in ngspice, new ngspice runs of the sensor design and the chain of the bench, the capacitance decks and the test suite.
