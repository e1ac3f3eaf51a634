# Device bench and variation scheme

The device bench sweeps one single-fin device of each type (n and p in R, L and SL) with the kit's BSIM-CMG model and turns the sweeps into look-up tables for the own solver. Every deck is rendered from `decks/device_sweep.sp` or `decks/device_curves.sp` and runs through the same cache as the arc runs. A deck's sweep data come back as `wrdata` files, which are checked for their column names, their row count and finite values, and are read again on a cache hit. All settings are in `config/devices.toml`.

## Sweeps

| Deck | Content |
|---|---|
| table | `.dc` over the midpoint gate voltage u = Vgs - Vds / 2 from -1.10 to 1.10 V (inner) and Vds from 0 to 1.20 V in 10 mV steps, eleven devices side by side at L = 20 nm and -6, -4.5, -3, -2, -1, +1, +2, +3, +4.5 and +6 sigma of the length spread, printing `ids`, `qg`, `qd`, `qs`, `gds`, the model's terminal currents `ideff`, `igtot`, `iseff` and `isub`, and the currents of zero-volt sources on the four terminals |
| curves | Id-Vg at \|Vds\| = 50 mV and 0.70 V in 1 mV steps, Id-Vd at \|Vgs\| = 0.1 to 0.7 V, and the model's `vth` at \|Vds\| = 50 mV |
| playback | Vgs and Vds half a table step off the grid, at lengths of -5.25, +0.5, +2.5 and +5.25 sigma, forward (Vgs -0.50 to 0.90 V) and with the drain below the source (Vgs -0.90 to 0.50 V), \|Vds\| up to 1.20 V, and the midpoint gate over its whole axis at \|Vds\| up to 0.20 V |
| nfin | nfin 1, 2, 3 and 6 side by side on a 50 mV grid |

The table deck drives the gate from the swept source through a voltage-controlled source (`egate g m d 0 0.5`), so the gate sits at the swept value plus half the drain voltage. The playback deck sets that share to 0 and sweeps Vgs itself, so playback also tests the change of coordinates. A pfet is swept at negative voltages and is held in the nfet sense, with voltages, current and charges negated, so both polarities share one table reader. The bulk is tied to the source, and the table has no source-bulk axis, although a stacked device has its source away from its bulk. In test_source_bulk_voltage_stays_within_the_playback_bounds, a source 0.3 V from the bulk (above it for nmos_rvt, below it for pmos_rvt) moved ids by at most 3.1e-6 of its value and the charges by at most 1.6e-7 of their largest value, at four biases. `ids` is the channel current, without the gate and junction leakage that the terminal currents carry.

### Terminal currents

Every device of a sweep deck reaches its drain, gate, source and bulk through zero-volt sources, and the deck saves their currents beside BSIM-CMG's own terminal currents `ideff`, `igtot`, `iseff` and `isub`, each the current into that terminal. `devices.sweeps` returns the model's four as `i_d`, `i_g`, `i_s` and `i_b` and the sources' readings as `meter_d` to `meter_b`, all in the nfet sense. At an operating point solved from scratch the two agree: in test_table_terminal_currents_against_ngspice_at_zero_gate (nmos_rvt, Vgs 0 V, Vds 0.70 V, L 20 nm, source and bulk at 0 V) the gate, source and bulk readings equal the model's currents to ten digits (-0.3396, -10.2519 and -6.0369 pA). The drain reading, 16.4846 pA, lies 0.144 pA below the model's 16.6284 pA, which is the whole of the sources' miss of the sum to zero. The model puts a series resistance of 1 mOhm in the drain and the source (`RDrainGeo` and `RSourceGeo` have a floor of 1e-3 Ohm, and the cards set `rshd` and `rshs` to 0), so a current read through it at a node near 1 V is rounded to about 1e-13 A; read with the drain at 0 V and the source at -0.70 V, the drain current is 16.6284 pA.

The tables take the model's currents, not the sources' readings. In a `.dc` sweep a source's current is only as good as the solver's tolerances (`abstol` 1 pA, `reltol` 1e-3), while the model's currents are evaluated at the solution itself, as `ids` is. Over the playback sweeps of the bench run below, the readings lay from the model's currents by up to 1.5e-8 A at drain and source (where the channel is on) and, at and above 10 fA, by up to 1230% of the drain current, 21% of the source current, 6.3% of the gate current and 174% of the bulk current (the column source readings of the device report gives the largest of the four). A tighter tolerance is no way out: in trial runs of one table sweep of nmos_rvt at one length, `abstol` = 1e-14 A took 2.6 million Newton iterations and 66 s against 59,000 and 1.8 s at the default, and 3e-14, 1e-13 and 1e-16 A did not end within 200 to 900 s. The model's four currents sum to zero within 1e-8 of the largest in the table sweeps; test_built_terminal_currents_sum_to_zero_at_the_nodes holds the built tables to 1e-7 and test_sweep_gives_four_terminal_currents_that_sum_to_zero a small sweep of each polarity and bulk connection to 1e-8. On the nfin deck of the bench run they scale with nfin within 0.004% (not a bound of the bench).

The ranges follow from arc runs of the cells. Stack nodes coupled to a fast input leave the rails. In the 123 arc runs of the six cells at 0.70 V made by the second review of the tables (finding E1 of the design review table), at the extreme slews and loads of the library, the nodes spanned -0.28 to 1.00 V. At the library's first slew (2.86 ps) and the cell's first load (0.18 fF), XOR2xp5_R drove NM2 to \|Vds\| = 0.964 V, and the midpoint gate of every device stayed within 0.87 V. The drain axis therefore reaches 1.20 V, and the gate axis keeps 0.23 V beyond 0.87 V for threshold shifts (9 sigma of a single fin). The first range of the plan, -0.20 to 0.90 V in Vgs, failed on such a stack: in the same cell NM2 saw Vgs = -0.413 V and Vds = -0.097 V. Length draws are normal and unbounded, so the length axis reaches 6 sigma. A draw past it (about 2e-9 of all draws) stops the run that meets it, with the point named. So does a point outside any other axis, a non-finite bias, or a temperature other than the table's.

## Look-up tables

The table is a tensor-product cubic Hermite over length, midpoint gate and drain voltage. Each node slope is the slope of the parabola through the node and its two neighbours (one-sided at the ends), so the interpolant is C1, reproduces any quadratic exactly, and has analytic slopes in every axis. A table needs at least four points an axis.

The current is held as ln(Id / (1 - exp(-Vds / vt))), with vt = kT/q at the bench temperature. In subthreshold the channel current is close to I0 (1 - exp(-Vds / vt)) and in strong inversion at small Vds it is close to G Vds, so the ratio is smooth and positive down to Vds = 0, where its limit is gds vt. We take that column from the `gds` that BSIM-CMG prints at Vds = 0. The logarithm keeps subthreshold points at their relative accuracy. A function of Id alone, such as asinh(Id / Iref), would have to follow the rise of Id from zero to most of its saturated value within a few vt of Vds, on a 10 mV grid. The ratio divides that rise out. No comparison of the two forms is kept in the project, so the choice rests on this argument and on the playback of the ratio form (Table playback in the device report).

Each terminal current I_x (the current into terminal x) is held as r_x = asinh((I_x - c_x Id) / Iref), with c_x = +1 for the drain, -1 for the source and 0 for gate and bulk, and Iref = 1e-13 A. I_x - c_x Id is the rest of the terminal current beyond its share of the channel current: gate tunnelling, GIDL and junction current. Evaluated, I_x = c_x Id + Iref sinh(r_x), with the slopes c_x dId + Iref cosh(r_x) dr_x. Far above Iref, r_x is close to a signed logarithm and keeps the rest at its relative accuracy over the nine decades to the largest currents; below Iref it is linear, so a current that changes sign passes through zero smoothly, where a logarithm would need a step. Iref sits ten times above the playback floor. A script outside the project played back n_R and p_R tables made with Iref = 1e-15, 1e-14, 1e-13, 3e-13 and 1e-12 A against the bench's playback sweeps: the largest n_R gate-current error at and above 10 fA was 48.5, 5.3, 0.23, 0.23 and 0.23%, at gate currents of 10 to 13 fA next to a change of sign; the n_R bulk current 37.0, 16.4, 15.5, 10.8 and 10.0%; drain and source stayed at 0.13 to 0.20% and p_R below 1.2% throughout. 1e-13 A keeps every current from 1 pA up in the logarithmic part.

`Table.evaluate(vgs, vds, length)` returns, in real polarity, `id` (the channel current into the drain) and `i_d`, `i_g`, `i_s` and `i_b` (the current into each terminal, in amperes), the charges `qg`, `qd` and `qs`, and for each of them the analytic slopes in Vgs and Vds, `did_dvgs`, `did_dvds`, `di_d_dvgs`, `di_d_dvds` and so on for g, s and b. A table file without the terminal currents is refused with the advice to build the device tables again.

Negative Vds exchanges source and drain. The midpoint gate u is the same in both orientations, so the exchanged device is read at the same u and at w = -Vds, the current changes sign, qd and qs change places, and so do i_d and i_s; i_g and i_b stay. The exchanged device has its bulk on the new source, so a table always has the bulk on the lower of source and drain, and the reversed playback sweeps tie the bulk to the drain terminal. For the slopes, d/dVgs is d/du, and d/dVds is -d/du / 2 plus d/dw forward and minus d/dw reversed. The table holds one mirrored column at w = -10 mV, made from the exchange (qg, r_g and r_b stay, qd and qs change places, so do r_d and r_s, and the logarithm of the current falls by w / vt), so the slopes at Vds = 0 are central differences and every quantity is C1 across Vds = 0. test_built_tables_are_c1_across_zero_drain_voltage and test_built_terminal_currents_are_c1_across_zero_drain_voltage check values and slopes on both sides of Vds = 0 in every built table; this needs i_d = i_s at Vds = 0, which the model meets exactly. A point outside the table is an error that names the caller's bias and the midpoint gate.

## Thresholds

| Method | Definition |
|---|---|
| maximum gm | at \|Vds\| = 50 mV, Vg at the transconductance peak less Id / gm there, less Vds / 2; the peak is refined by a parabola through the three largest points |
| constant current | the gate voltage where Id reaches 100 nA times W/L, at \|Vds\| = 50 mV and at 0.70 V, interpolated in ln(Id) |

W is the effective width of one fin, 2 hfin + tfin = 70.5 nm on every model card the bench uses (test_fin_width_is_2_hfin_plus_tfin_of_every_model_card), and L is the bench's gate length. The bench computes the current from `current_na`, `fin_width_nm` and `length_nm` of its settings, which gives 352.5 nA a fin at L = 20 nm.

The model's own `vth` at \|Vds\| = 50 mV is the second simulation of the threshold figure. The two definitions differ by an offset that we do not model, so the bound is set by what the comparison must catch, a factor of 2 or a wrong sign, and not by the offset. The constant-current threshold T must lie strictly within M / 3 of the model's vth M. Write T = M (1 - d) with \|d\| < 1/3. Twice T, half of T and -T then lie M \|1 - 2d\|, M (1 + d) / 2 and M (2 - d) from M, each more than M / 3, so every such error of a passing threshold fails the bound, whatever the true offset. A divisor below 3 loses this property, and the settings refuse one (`model_divisor`). test_threshold_against_the_model_vth_catches_a_factor_of_two_or_a_sign checks the bound and the three errors on the six thresholds of the bench run.

## Variation scheme

Every device gets a threshold shift and a gate-length change from `glimmerdelay/variation.py`:
- The threshold shift is a voltage source in series with the gate, placed so that the nfet gate sees Vg - dVth and the pfet gate Vg + dVth. A positive shift weakens both types.
- The length is the instance's own L plus dL.
- sigma of dVth is A / sqrt(nfin), with A per device model, and sigma of dL is one value in nm (`config/variation.toml`). The kit ships no mismatch data, so the values (A = 25 mV for every model, 0.5 nm) are assumptions.
- Each draw comes from a PCG64 generator seeded by the base seed and the CRC32 of the draw's name, which is the instance path, the device and the sample index (`x3/M2/17`, or `M2/17` for a lone cell). One generator gives two normals, the first for dVth and the second for dL. Every operating point of a sample therefore sees the same draw, and two instances of one cell never share one.

The bench shifts every type by +30 mV and requires each extracted threshold to move by 30 mV within 1 mV.

test_threshold_shift_of_3_sigma_on_one_pull_down_slows_the_fall_at_0p35_v shifts one of the two pull-down devices of INVx2_ASAP7_75t_R (nmos_rvt, L = 20 nm, 3 fins each) by +3 sigma (43.3 mV) and runs the fall at 0.35 V with a 20 ps input into 2.88 fF. The hand figure comes from the n_R table. With the input at VDD, the fall delay is close to C times the integral of dV / Id from VDD / 2 to VDD, where Id is the sum of the nominal and the shifted device, so the slowdown is that integral over the one with neither device shifted, less 1. The bound lies halfway, on a log scale, between the hand slowdown of the drawn shift and those of half and twice that shift, so a factor of 2 in the shift falls outside it. The rise must stay within 2%. In that test the figures were:

| Shift | Fall slowdown |
|---|---|
| 21.7 mV, by hand | 25.2% |
| 43.3 mV, by hand | 50.6% |
| 86.6 mV, by hand | 85.3% |
| bound | 35.7% to 65.7% |
| 43.3 mV, ngspice | 43.8% (72.1 ps to 103.7 ps) |

The rise stayed at 79.3 ps. The hand figure takes the input as a step. `tests/faults/threshold_sign.patch` flips the sign of the source, and both tests must fail on it.

## Bounds

| Figure | Bound |
|---|---|
| playback current | 1% of the ngspice value at every point of at least 10 fA |
| playback terminal currents i_d, i_g, i_s, i_b | 1% of the model's terminal current at every point where it is at least 10 fA |
| playback charge | 1% of the largest magnitude of that charge in the sweep, since a charge crosses zero |
| nfin scaling | 1% for current and charges |
| threshold shift | 30 mV within 1 mV, by every extraction method |
| constant-current threshold against the model's `vth` | strictly within a third of the model's `vth` |

Below 10 fA the current error is reported and not bound; for a terminal current the report gives the largest absolute error there, in fA, since a terminal current passes through zero. In test_drain_terminal_current_exceeds_the_channel_current_below_the_floor, the channel current of nmos_rvt stops falling near -0.24 V gate, at 0.13 fA with \|Vds\| = 5 mV and at 0.9 to 1.4 fA with 0.755 V. There the drain terminal current, which also carries the gate and junction leakage, is about 230 and 8,500 times the channel current. At Vgs = 0 V and Vds = 0.70 V the drain terminal current of nmos_rvt is 62% above the channel current, so a leakage figure from `id` comes out low; the tables now carry the terminal currents, and test_table_terminal_currents_against_ngspice_at_zero_gate holds the four of the n_R table to 1% of that operating point (they agree to 4e-9, since the point is a node of the table).

Playback of the terminal currents in the bench run of `reports/devices.md`, made by `GLIMMER_WORKERS=3 make devices` from the working tree at 4e0a074 with this change not yet committed; largest error at and above 10 fA in percent:

| type | i_d | i_g | i_s | i_b |
|---|---:|---:|---:|---:|
| n_R | 0.130 | 0.229 | 0.176 | 15.5 |
| p_R | 0.198 | 0.458 | 0.164 | 0.373 |
| n_L | 0.101 | 0.188 | 0.135 | 17.1 |
| p_L | 0.206 | 0.424 | 0.259 | 0.297 |
| n_SL | 0.078 | 0.148 | 0.102 | 18.6 |
| p_SL | 0.097 | 0.325 | 0.114 | 0.289 |

The bulk current of the three nfets misses its bound, at 13 to 17 fA: n_R at Vgs 0.885 V, Vds 0.925 V, L 17.375 nm (table -15.4 fA, ngspice -13.4 fA), n_L at Vgs -0.105 V, Vds -1.175 V, L 17.375 nm (-19.5 against -16.7 fA) and n_SL at Vgs -0.165 V, Vds -1.175 V, L 17.375 nm (-17.5 against -14.8 fA). All three lie where the GIDL part of the bulk current sets in or dies out and falls by decades within a few 10 mV steps; in a trial sweep of nmos_rvt at L = 20 nm and Vds 1.2 V it went from -214 fA through +33 fA to exactly 0 within four steps of the gate, which the cubic cannot follow. The bound is not widened; the misses are printed by the bench and stand in its summary.


A 32-bit checksum collides among a few hundred thousand names (x0/M4/2019 and x21/M0/14 share one), and two such names would share a draw. `variation.distinct` refuses a set of names with a shared CRC32. `variation.sample` applies it to the devices of one cell, and the Monte Carlo decks must apply it to every name of a run.
