# Device bench and variation scheme

The device bench sweeps one single-fin device of each type (n and p in R, L and SL) with the kit's BSIM-CMG model and turns the sweeps into look-up tables for the own solver. Every deck is rendered from `decks/device_sweep.sp` or `decks/device_curves.sp` and runs through the same cache as the arc runs. A deck's sweep data come back as `wrdata` files, which are checked for their column names, their row count and finite values, and are read again on a cache hit. All settings are in `config/devices.toml`.

## Sweeps

| Deck | Content |
|---|---|
| table | `.dc` over the midpoint gate voltage u = Vgs - Vds / 2 from -1.10 to 1.10 V (inner) and Vds from 0 to 1.20 V in 10 mV steps, eleven devices side by side at L = 20 nm and -6, -4.5, -3, -2, -1, +1, +2, +3, +4.5 and +6 sigma of the length spread, printing `ids`, `qg`, `qd`, `qs` and `gds` |
| curves | Id-Vg at \|Vds\| = 50 mV and 0.70 V in 1 mV steps, Id-Vd at \|Vgs\| = 0.1 to 0.7 V, and the model's `vth` at \|Vds\| = 50 mV |
| playback | Vgs and Vds half a table step off the grid, at lengths of -5.25, +0.5, +2.5 and +5.25 sigma, forward (Vgs -0.50 to 0.90 V) and with the drain below the source (Vgs -0.90 to 0.50 V), \|Vds\| up to 1.20 V, and the midpoint gate over its whole axis at \|Vds\| up to 0.20 V |
| nfin | nfin 1, 2, 3 and 6 side by side on a 50 mV grid |

The table deck drives the gate from the swept source through a voltage-controlled source (`egate g m d 0 0.5`), so the gate sits at the swept value plus half the drain voltage. The playback deck sets that share to 0 and sweeps Vgs itself, so playback also tests the change of coordinates. A pfet is swept at negative voltages and is held in the nfet sense, with voltages, current and charges negated, so both polarities share one table reader. The bulk is tied to the source. A source 0.3 V above the bulk moves ids and the charges by about 2e-7 of their value. `ids` is the channel current, without the gate and junction leakage that the terminal current carries (see Bounds).

The ranges follow from arc runs of the cells. Stack nodes coupled to a fast input leave the rails. In the 123 arc runs of the six cells at 0.70 V made by the second review of the tables (finding E1 of the design review table), at the extreme slews and loads of the library, the nodes spanned -0.28 to 1.00 V. At the library's first slew (2.86 ps) and the cell's first load (0.18 fF), XOR2xp5_R drove NM2 to \|Vds\| = 0.964 V, and the midpoint gate of every device stayed within 0.87 V. The drain axis therefore reaches 1.20 V, and the gate axis keeps 0.23 V beyond 0.87 V for threshold shifts (9 sigma of a single fin). The first range of the plan, -0.20 to 0.90 V in Vgs, failed on such a stack: in the same cell NM2 saw Vgs = -0.413 V and Vds = -0.097 V. Length draws are normal and unbounded, so the length axis reaches 6 sigma. A draw past it (about 2e-9 of all draws) stops the run that meets it, with the point named. So does a point outside any other axis, a non-finite bias, or a temperature other than the table's.

## Look-up tables

The table is a tensor-product cubic Hermite over length, midpoint gate and drain voltage. Each node slope is the slope of the parabola through the node and its two neighbours (one-sided at the ends), so the interpolant is C1, reproduces any quadratic exactly, and has analytic slopes in every axis. A table needs at least four points an axis.

The current is held as ln(Id / (1 - exp(-Vds / vt))), with vt = kT/q at the bench temperature. In subthreshold the channel current is close to I0 (1 - exp(-Vds / vt)) and in strong inversion at small Vds it is close to G Vds, so the ratio is smooth and positive down to Vds = 0, where its limit is gds vt. We take that column from the `gds` that BSIM-CMG prints at Vds = 0. The logarithm keeps subthreshold points at their relative accuracy. We tried asinh(Id / Iref) first, in a scratch comparison on the nmos_rvt sweep at L = 20 nm that is not kept in the project. With Iref from 1 fA to 1 nA the worst error at the half-step points was 92% to 266%, always within the first 20 mV of Vds, where Id rises from zero to most of its saturated value. Beyond 20 mV it was 0.5%. The ratio form gave 0.01% on the same points.

Negative Vds exchanges source and drain. The midpoint gate u is the same in both orientations, so the exchanged device is read at the same u and at w = -Vds, the current changes sign, and qd and qs change places. For the slopes, d/dVgs is d/du, and d/dVds is -d/du / 2 plus d/dw forward and minus d/dw reversed. The table holds one mirrored column at w = -10 mV, made from the exchange (qg stays, qd and qs change places, and the logarithm of the current falls by w / vt), so the slopes at Vds = 0 are central differences and every quantity is C1 across Vds = 0. With Vgs as the gate axis, the one-sided slopes at Vds = 0 left a 0.9% step in dqg/dVds of nmos_rvt there. A point outside the table is an error that names the caller's bias and the midpoint gate.

## Thresholds

| Method | Definition |
|---|---|
| maximum gm | at \|Vds\| = 50 mV, Vg at the transconductance peak less Id / gm there, less Vds / 2; the peak is refined by a parabola through the three largest points |
| constant current | the gate voltage where Id reaches 352.5 nA, at \|Vds\| = 50 mV and at 0.70 V, interpolated in ln(Id) |

The constant current is 100 nA times W/L, with the effective width of one fin 2 hfin + tfin = 70.5 nm from the model cards and L = 20 nm. The model's own `vth` at \|Vds\| = 50 mV is the second simulation of the threshold figure. In the bench run of the device report it lay 24 to 60 mV above the constant-current threshold at 50 mV for every type, so the bound is 80 mV. Twice, half or the negative of any of the six constant-current thresholds falls outside that bound, so the comparison catches a factor of 2 or a wrong sign.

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
| playback current | 1% of the ngspice value at every point of at least 10 fA |
| playback charge | 1% of the largest magnitude of that charge in the sweep, since a charge crosses zero |
| nfin scaling | 1% for current and charges |
| threshold shift | 30 mV within 1 mV, by every extraction method |
| constant-current threshold against the model's `vth` | 80 mV |

Below 10 fA the current error is reported and not bound. Near -0.24 V gate, BSIM-CMG's channel current stops falling with a sharp kink at 0.1 to 1 fA, and the cubic overshoots it by up to 6.6%. There the drain terminal current, mostly gate tunnelling and GIDL, is 250 times the channel current at 5 mV and 10,000 times at 0.755 V (nmos_rvt). The tables leave that leakage out. At Vgs = 0 V and Vds = 0.70 V the drain terminal current of nmos_rvt is 63% above the channel current, so a leakage figure from table devices comes out low. This stands in `signoff/pending` as `glimmer:devices:terminal_current`, with a test that fails until the tables carry the terminal currents.

A 32-bit checksum collides among a few hundred thousand names (x0/M4/2019 and x21/M0/14 share one), and two such names would share a draw. `variation.distinct` refuses a set of names with a shared CRC32. `variation.sample` applies it to the devices of one cell, and the Monte Carlo decks must apply it to every name of a run.
