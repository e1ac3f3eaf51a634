# Device matrix array

The matrix array follows the Hiroshima DMA paper (sections 2 and 3). It holds n chains in parallel between a left terminal `a` and a right terminal `b`, each a series of m single-fin DUTs gated by one node `g`. Connecting transistors join the nodes of the same column boundary in adjacent rows. With them on (the matrix state) the array is m parallel groups of n DUTs in series, and with them off (the parallel state) it is n chains of m DUTs. An array is written rows x columns, so 7x13 is n = 7 chains of m = 13 DUTs. The estimators and their derivation are in the note Matrix-array estimators.

## Netlist

`glimmerdelay/dma.py` writes the array, and `decks/dma.sp` runs it.

| Element | Name | Nodes |
|---|---|---|
| DUT in row i, column j | `N{i}_{j}` | drain on the left boundary (or its resistor), source on the right one, gate `g`, bulk 0 |
| series resistor | `RD{i}_{j}` | from the left boundary to the DUT's drain |
| ideal connecting switch | `RS{i}_{k}` | boundary k of rows i and i + 1, value `rswitch` |
| real connecting switch | `NS{i}_{k}` | the same nodes, gate `s` |

Boundary 0 is `a` and boundary m is `b` in every row. The other boundaries are `c{i}_{k}`. Each DUT carries the variation scheme's draw named `dma{n}x{m}/{i}_{j}/0`, so every gate voltage, switch and resistor case of one array size sees the same DUTs. A pfet DUT has its gate at -Vg.

## Measurement

Both terminals sit at 0 V DC, so every DUT is biased at Vds = 0 and Vgs = Vg. After the matrix-state operating point the run prints the gds of every DUT with 13 significant digits, which is the known population. An AC analysis at 1 Hz drives the left terminal with 1 V, and the run prints the real part of the current at each terminal, G_left and G_right. Ideal switches are resistors of 1 mOhm, changed to 1 TOhm with `alterparam` and `reset` for the parallel state. Real switches change state through their gate source.

We take G = (G_left + 2 G_right) / 3 in both states. A conductance g from an internal node to AC ground, at the share V of the drive, adds g V^2 to the left current and takes g V (1 - V) from the right one, so this weighting cancels a shunt over a linear profile of V along the chains. The gate tunnelling of real switches and, far more weakly, of the DUTs is such a shunt. It is equal in the two states only where the switches are ideal.

Each run with ideal switches also makes the DC check. It sets the left terminal to +0.5 mV and the right to -0.5 mV, then the reverse, and takes G as the central difference of the left current over 2 mV in both states. The central difference cancels the first-order bias effect along a chain and any offset current. The DC conductances are set against the left AC conductances in each state, and the DC G_on - G_off against the AC one. The difference is what the sigma estimate is made from, and at 0.80 V on 21 x 21 it is only 330 ppm of G_on in the run of the matrix-array report, so a check of each state alone cannot back it. A varied run whose DC G_on is not above its DC G_off is a miss.

Every gate voltage of the bench, of DUTs and switches alike, must lie on the gate axis of the device tables named by `devices` in the settings, and the DC span on their drain axis. Every device sits at Vds = 0, where the midpoint gate of the tables equals Vgs. A voltage outside them is refused before any run.

## Connecting transistors

A real switch is an SLVT device of 140 fins whose own gds must be at least 100 times the DUTs' mean gds when on and at most a hundredth of it when off. Both ratios are printed from the switch's operating point and bound in every run of the study's switch. The ratios against the strongest and the weakest DUT are reported beside them and are not bound. At 0.20 V the weakest DUT lies far below the mean (s near 1), and the report shows its ratio.

We use a pfet with its gate at -1.0 V when on and +0.2 V when off. The nfet held at 1.0 V and -0.2 V meets the same ratios, but its gate tunnelling is about 40 times the pfet's. On the 21 x 21 n_R array at 0.20 V its DC gate current drives the centre of the array to 670 mV, and at 0.80 V its shunt is 25 times G_on - G_off. The nfet is kept in the switch comparison so that the reason stays visible. The pfet's gate current still moves the internal nodes by about 2 mV at 0.20 V, so real switches never bias the DUTs at exactly Vds = 0. The figures are in the matrix-array report.

## Series resistors

A resistor on the drain side of each DUT has the mean R and a uniform spread whose standard deviation is a share p of the mean, R (1 + sqrt(3) p u) with u uniform in [-1, 1]. The draw u of each position is named `dma{n}x{m}/R{i}_{j}` and is shared by every mean and share, so the cases differ only in scale. A share must lie from 0 to 100%, and a share at or above 1/sqrt(3) (57.7%) is refused because it would give resistors at or below 0 Ohm.

## Bounds

| Figure | Bound |
|---|---|
| g0 against the population's mean, sigma against its sample deviation and against its residual deviation, with ideal switches | the largest 99.9th percentile from `dma-bounds` up to the smallest tabulated s at or above the population's own |
| population's relative deviation at an estimator point | at most 0.1 |
| DC check against AC, each state | 1000 ppm, and on an estimator run its g0 bound |
| DC G_on - G_off against AC, every varied run | 0.2% |
| G of every run with ideal switches against the network of its printed gds and resistors, each state | 100 ppm |
| uniform 7x13 array with 100 Ohm resistors against n / (m (1/g + R)), each state | 100 ppm |
| study switch's gds against the DUTs' mean gds | at least 100 times on, at most a hundredth off |

The residual deviation is that of the gds after its row and column means are taken out, with (n - 1)(m - 1) degrees of freedom. It is what the variance estimator sees, so its bound is several times tighter than that of the sample deviation. The bounds are percentiles of normal draws, so a correct estimator misses one on about one point in a thousand where the gds is normal. The single-fin gds is skewed, and `tests/test_dma_skew.py` measures the misses over realisations drawn from the device table. Real-switch estimates are reported against ideal ones and are not bound.

The bench recomputes the bounds from `bounds_run` before any run and refuses settings whose recorded bounds differ, so a changed seed, draw count, quantile or array list needs `dma-bounds --write` first. The 0.2% of the DC difference is 0.1% of sigma, a fifth of the tightest sigma bound. A DC error of 1000 ppm in each state would still catch a factor of 2 or a wrong sign in G, but on an estimator run each state must also agree within that run's g0 bound, since a common error in G moves g0 by the same share.

Any figure of a run that is missing or not finite fails its gate, and a value that ngspice prints as not finite stops the run with its folder named.

## Gate-voltage study

The study runs the 21 x 21 array for n_R, n_L, n_SL and p_R DUTs at gate voltages from 0.20 to 0.80 V in steps of 50 mV. Each point is run with ideal switches and with p_SL switches, and each of those without resistors and with the six resistor cases, 728 runs in all. Runs with ideal switches make the bench's DC check, and all of them are held to the bench's gates above. The estimator errors are reported and not gated, since the known population is well above s = 0.1 at low Vg.

Two figures of the study are new, and each is checked at one point.

| Figure | Check | Bound |
|---|---|---|
| known population at low Vg (p_R at 0.20 V) | gds at Vds = 0 from the device table at each DUT's own threshold shift and length, mean, relative deviation and the DUT furthest off | 2% |
| change of the estimate by resistors (n_SL at 0.80 V, 100 Ohm at 30%) | first-order change of the residual deviation of the branches, from the printed gds and the drawn resistors | twice the bench's residual bound at the DUTs' s |

A branch of a DUT g0 (1 + d) with a resistor R0 (1 + e) deviates from its mean by (d - x e) / (1 + x), where x = g0 R0. So the resistors change the residual deviation by the factor sqrt(1 + (x^2 var(e) - 2 x cov(d, e)) / var(d)) / (1 + x), taken over the residuals after row and column means. The sample covariance of d and e must be kept. Its correlation has a standard error of 1/20 over the 400 residual degrees of freedom of 21 x 21, which moves the change by about 2.4 points at the checked point, more than the bound. In the run of the study report the correlation is -0.0067 and the covariance term is 0.32 points. The change is a ratio of two estimates, so its bound is twice the residual bound.

The table check reads the table at the threshold shift in the DUT's own sense, Vgs = Vg - dVth for an nfet and -(Vg - dVth) for a pfet. A threshold shift of the wrong sense gives a population of much the same spread, so the check also takes the DUT furthest from the table, which a wrong sense moves by more than 100%.

`config/dma_study_ci.toml` is the reduced study of CI: every DUT type at five gate voltages, with 100 Ohm at 10 and 30%, 120 runs.

