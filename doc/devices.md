# Device bench and variation scheme

The device bench sweeps one single-fin device of each type (n and p in R, L and SL) with the kit's BSIM-CMG model and turns the sweeps into look-up tables for the own solver. Every deck is rendered from `decks/device_sweep.sp` or `decks/device_curves.sp` and runs through the same cache as the arc runs. A deck's sweep data come back as `wrdata` files, which are checked for their column names, their row count and finite values, and are read again on a cache hit. All settings are in `config/devices.toml`.

## Sweeps

| Deck | Content |
|---|---|
| table | `.dc` over Vgs from -0.20 to 0.90 V (inner) and Vds from 0 to 0.90 V in 10 mV steps, seven devices side by side at L = 20 nm and -3 to +3 sigma of the length spread, printing `ids`, `qg`, `qd`, `qs` and `gds` |
| curves | Id-Vg at \|Vds\| = 50 mV and 0.70 V in 1 mV steps, Id-Vd at \|Vgs\| = 0.1 to 0.7 V, and the model's `vth` at \|Vds\| = 50 mV |
| playback | the table deck half a step off the grid in gate and drain, at lengths of +0.5 and +2.5 sigma, forward and with the drain below the source |
| nfin | nfin 1, 2, 3 and 6 side by side on a 50 mV grid |

A pfet is swept at negative gate and drain voltages and is held in the nfet sense, with voltages, current and charges negated, so both polarities share one table reader. The bulk is tied to the source. `ids` is the channel current, without the gate and junction leakage that the terminal current carries.

## Look-up tables

The table is a tensor-product cubic Hermite over length, gate and drain voltage. Each node slope is the slope of the parabola through the node and its two neighbours (one-sided at the ends), so the interpolant is C1, reproduces any quadratic exactly, and has analytic slopes in every axis. A table needs at least four points an axis.

The current is held as ln(Id / (1 - exp(-Vds / vt))), with vt = kT/q at the bench temperature. In subthreshold the channel current is close to I0 (1 - exp(-Vds / vt)) and in strong inversion at small Vds it is close to G Vds, so the ratio is smooth and positive down to Vds = 0, where its limit is gds vt. We take that column from the `gds` that BSIM-CMG prints at Vds = 0. The logarithm keeps subthreshold points at their relative accuracy. We tried asinh(Id / Iref) first, in a scratch comparison on the nmos_rvt sweep at L = 20 nm that is not kept in the project. With Iref from 1 fA to 1 nA the worst error at the half-step points was 92% to 266%, always within the first 20 mV of Vds, where Id rises from zero to most of its saturated value. Beyond 20 mV it was 0.5%. The ratio form gave 0.01% on the same points.

Negative Vds exchanges source and drain: the table is read at Vgd and Vsd, the current changes sign, and qd and qs change places. The slopes follow by the chain rule. A point outside the table (including a Vgd past 0.90 V) is an error that names the point.

## Thresholds

| Method | Definition |
|---|---|
| maximum gm | at \|Vds\| = 50 mV, Vg at the transconductance peak less Id / gm there, less Vds / 2; the peak is refined by a parabola through the three largest points |
| constant current | the gate voltage where Id reaches 352.5 nA, at \|Vds\| = 50 mV and at 0.70 V, interpolated in ln(Id) |

The constant current is 100 nA times W/L, with the effective width of one fin 2 hfin + tfin = 70.5 nm from the model cards and L = 20 nm. The model's own `vth` at \|Vds\| = 50 mV is the second simulation of the threshold figure. In the bench run of the device report it lay 24 to 61 mV above the constant-current threshold at 50 mV for every type, so the bound is 80 mV. Twice, half or the negative of any of the six constant-current thresholds falls outside that bound, so the comparison catches a factor of 2 or a wrong sign.

## Variation scheme

Every device gets a threshold shift and a gate-length change from `glimmerdelay/variation.py`:
- The threshold shift is a voltage source in series with the gate, placed so that the nfet gate sees Vg - dVth and the pfet gate Vg + dVth. A positive shift weakens both types.
- The length is the instance's own L plus dL.
- sigma of dVth is A / sqrt(nfin), with A per device model, and sigma of dL is one value in nm (`config/variation.toml`). The kit ships no mismatch data, so the values (A = 25 mV for every model, 0.5 nm) are assumptions.
- Each draw comes from a PCG64 generator seeded by the base seed and the CRC32 of the draw's name, which is the instance path, the device and the sample index (`x3/M2/17`, or `M2/17` for a lone cell). One generator gives two normals, the first for dVth and the second for dL. Every operating point of a sample therefore sees the same draw, and two instances of one cell never share one.

The bench shifts every type by +30 mV and requires each extracted threshold to move by 30 mV within 1 mV. `tests/test_devices.py` also shifts one of the two pull-down devices of INVx2_ASAP7_75t_R by +3 sigma (43.3 mV) and requires a slower fall at 0.35 V. In the run of this landing the fall delay at a 20 ps input into 2.88 fF went from 72.1 ps to 103.7 ps, and the rise stayed at 79.3 ps. `tests/faults/threshold_sign.patch` flips the sign of the source, and both tests must fail on it.

## Bounds

| Figure | Bound |
|---|---|
| playback current | 1% of the ngspice value at every point |
| playback charge | 1% of the largest magnitude of that charge in the sweep, since a charge crosses zero |
| nfin scaling | 1% for current and charges |
| threshold shift | 30 mV within 1 mV, by every extraction method |
| constant-current threshold against the model's `vth` | 80 mV |
