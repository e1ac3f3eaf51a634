# Device bench and variation scheme

The device bench sweeps one single-fin device of each type (n and p in R, L and SL) with the kit's BSIM-CMG model and turns the sweeps into look-up tables for the own solver. Every deck is rendered from `decks/device_sweep.sp` or `decks/device_curves.sp` and runs through the same cache as the arc runs. A deck's sweep data come back as `wrdata` files, which are checked for their column names, their row count and finite values, and are read again on a cache hit. All settings are in `config/devices.toml`.

## Sweeps

| Deck | Content |
|---|---|
| table | `.dc` over the midpoint gate voltage u = Vgs - Vds / 2 from -1.10 to 1.10 V (inner) and Vds from 0 to 1.20 V in 10 mV steps, eleven devices side by side at L = 20 nm and -6, -4.5, -3, -2, -1, +1, +2, +3, +4.5 and +6 sigma of the length spread, printing `ids`, `qg`, `qd`, `qs` and `gds` |
| curves | Id-Vg at \|Vds\| = 50 mV and 0.70 V in 1 mV steps, Id-Vd at \|Vgs\| = 0.1 to 0.7 V, and the model's `vth` at \|Vds\| = 50 mV |
| playback | Vgs and Vds half a table step off the grid, at lengths of -5.25, +0.5, +2.5 and +5.25 sigma, forward (Vgs -0.50 to 0.90 V) and with the drain below the source (Vgs -0.90 to 0.50 V), \|Vds\| up to 1.20 V, and the midpoint gate over its whole axis at \|Vds\| up to 0.20 V |
| nfin | nfin 1, 2, 3 and 6 side by side on a 50 mV grid |

The table deck drives the gate from the swept source through a voltage-controlled source (`egate g m d 0 0.5`), so the gate sits at the swept value plus half the drain voltage. The playback deck sets that share to 0 and sweeps Vgs itself, so playback also tests the change of coordinates. A pfet is swept at negative voltages and is held in the nfet sense, with voltages, current and charges negated, so both polarities share one table reader. The bulk is tied to the source, and the table has no source-bulk axis, although a stacked device has its source away from its bulk. In test_source_bulk_voltage_stays_within_the_playback_bounds, a source 0.3 V from the bulk (above it for nmos_rvt, below it for pmos_rvt) moved ids by at most 3.1e-6 of its value and the charges by at most 1.6e-7 of their largest value, at four biases. `ids` is the channel current, without the gate and junction leakage that the terminal current carries (see Bounds).

The ranges follow from arc runs of the cells. Stack nodes coupled to a fast input leave the rails. In the 123 arc runs of the six cells at 0.70 V made by the second review of the tables (finding E1 of the design review table), at the extreme slews and loads of the library, the nodes spanned -0.28 to 1.00 V. At the library's first slew (2.86 ps) and the cell's first load (0.18 fF), XOR2xp5_R drove NM2 to \|Vds\| = 0.964 V, and the midpoint gate of every device stayed within 0.87 V. The drain axis therefore reaches 1.20 V, and the gate axis keeps 0.23 V beyond 0.87 V for threshold shifts (9 sigma of a single fin). The first range of the plan, -0.20 to 0.90 V in Vgs, failed on such a stack: in the same cell NM2 saw Vgs = -0.413 V and Vds = -0.097 V. Length draws are normal and unbounded, so the length axis reaches 6 sigma. A draw past it (about 2e-9 of all draws) stops the run that meets it, with the point named. So does a point outside any other axis, a non-finite bias, or a temperature other than the table's.

## Look-up tables

The table is a tensor-product cubic Hermite over length, midpoint gate and drain voltage. Each node slope is the slope of the parabola through the node and its two neighbours (one-sided at the ends), so the interpolant is C1, reproduces any quadratic exactly, and has analytic slopes in every axis. A table needs at least four points an axis.

The current is held as ln(Id / (1 - exp(-Vds / vt))), with vt = kT/q at the bench temperature. In subthreshold the channel current is close to I0 (1 - exp(-Vds / vt)) and in strong inversion at small Vds it is close to G Vds, so the ratio is smooth and positive down to Vds = 0, where its limit is gds vt. We take that column from the `gds` that BSIM-CMG prints at Vds = 0. The logarithm keeps subthreshold points at their relative accuracy. A function of Id alone, such as asinh(Id / Iref), would have to follow the rise of Id from zero to most of its saturated value within a few vt of Vds, on a 10 mV grid. The ratio divides that rise out. No comparison of the two forms is kept in the project, so the choice rests on this argument and on the playback of the ratio form (Table playback in the device report).

Negative Vds exchanges source and drain. The midpoint gate u is the same in both orientations, so the exchanged device is read at the same u and at w = -Vds, the current changes sign, and qd and qs change places. For the slopes, d/dVgs is d/du, and d/dVds is -d/du / 2 plus d/dw forward and minus d/dw reversed. The table holds one mirrored column at w = -10 mV, made from the exchange (qg stays, qd and qs change places, and the logarithm of the current falls by w / vt), so the slopes at Vds = 0 are central differences and every quantity is C1 across Vds = 0. test_built_tables_are_c1_across_zero_drain_voltage checks the slopes on both sides of Vds = 0 in every built table. A point outside the table is an error that names the caller's bias and the midpoint gate.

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
| playback charge | 1% of the largest magnitude of that charge in the sweep, since a charge crosses zero |
| nfin scaling | 1% for current and charges |
| threshold shift | 30 mV within 1 mV, by every extraction method |
| constant-current threshold against the model's `vth` | strictly within a third of the model's `vth` |

Below 10 fA the current error is reported and not bound. In test_drain_terminal_current_exceeds_the_channel_current_below_the_floor, the channel current of nmos_rvt stops falling near -0.24 V gate, at 0.13 fA with \|Vds\| = 5 mV and at 0.9 to 1.4 fA with 0.755 V. There the drain terminal current, which also carries the gate and junction leakage, is about 230 and 8,500 times the channel current. The table error below the floor is the column Id below floor of Table playback in the device report. The tables leave that leakage out. At Vgs = 0 V and Vds = 0.70 V the drain terminal current of nmos_rvt is 63% above the channel current (test_table_current_against_the_drain_terminal_current_at_zero_gate), so a leakage figure from table devices comes out low. This stands in `signoff/pending` as `glimmer:devices:terminal_current`, with a test that fails until the tables carry the terminal currents.

A 32-bit checksum collides among a few hundred thousand names (x0/M4/2019 and x21/M0/14 share one), and two such names would share a draw. `variation.distinct` refuses a set of names with a shared CRC32. `variation.sample` applies it to the devices of one cell, and the Monte Carlo decks must apply it to every name of a run.
