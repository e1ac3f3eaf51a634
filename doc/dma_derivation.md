# Matrix-array estimators

The matrix array has n chains in parallel between its two terminals, each chain holding m DUTs in series. An array is written rows x columns, so 7x13 has n = 7 chains of m = 13 DUTs. The DUT in row i and column j has the conductance g_ij = g0 (1 + d_ij), where g0 is the mean over the array and the deviations d_ij are small. The code names the two counts m and n exactly as here.

## The two states

In the parallel state the connecting transistors are off and each chain conducts alone, so

    G_off = sum_i 1 / (sum_j 1 / g_ij)

In the matrix state the connecting transistors join every column boundary into one node, so each column is a group of n DUTs in parallel, and the m groups are in series:

    G_on = 1 / (sum_j 1 / (sum_i g_ij))

Both are n g0 / m for a uniform array.

## Expansion to second order

We write D for the mean of d_ij over the array, a_i for the mean of row i and c_j for the mean of column j, and then

- B, the mean of d_ij^2 over the array,
- A, the mean of a_i^2 over the rows,
- C, the mean of c_j^2 over the columns.

A chain has the resistance (m / g0) (1 - a_i + b_i), where b_i is the mean of d_ij^2 along the row. Its inverse to second order is (g0 / m) (1 + a_i - b_i + a_i^2), and the sum over the rows gives

    G_off = (n g0 / m) (1 + D - B + A)

A column group has the conductance n g0 (1 + c_j). The sum of the inverses is (m / (n g0)) (1 - D + C), and inverting again gives

    G_on = (n g0 / m) (1 + D - C + D^2)

The remainder of each is of third order in d. The test `test_expansion_is_second_order` compares both forms with the exact network on a 7 x 13 array and finds the residual falling more than six times when every deviation is halved. A wrong second-order term would leave a fall of four.

## Estimators

The difference of the two states holds only second-order terms:

    G_on - G_off = (n g0 / m) (B - A - C + D^2)

The bracket equals (1 / (n m)) times the sum over the array of (d_ij - a_i - c_j + D)^2. This is the residual sum of squares of a two-way layout with row and column effects, whose expectation for independent deviations of variance s^2 is (n - 1)(m - 1) s^2. With sigma = g0 s this gives

    sigma^2 = m^2 g0 (G_on - G_off) / ((m - 1)(n - 1))

The weighted sum n G_on - G_off keeps the first-order term:

    n G_on - G_off = (n g0 / m) ((n - 1)(1 + D) + B - A - n C + n D^2)

For independent deviations the second-order terms cancel in expectation (s^2 - s^2 / m - s^2 + s^2 / m = 0), which leaves

    g0 = m (n G_on - G_off) / (n (n - 1))

as an estimate of the array's own mean conductance g0 (1 + D).

Note what the pair estimates. The mean is the population mean of the n m DUTs. The variance is the residual mean square of rows and columns, which has the same expectation as the sample variance (with n m - 1 degrees of freedom) when the deviations are independent. A systematic gradient along the rows or the columns is therefore not seen. We compare the estimates with the mean and the sample standard deviation of the DUTs' own gds.

## Against the printed equations

The printed equation (2) of the Hiroshima DMA paper (section 2) is the same as the variance above. The printed equation (1) reads

    g0 = (m n G_on - G_off) / (n (n - 1))

and lacks the factor m on G_off. On a uniform array it gives g0 (n - 1/m) / (n - 1), which is high by these amounts:

| array | printed (1) on a uniform array |
|---|---:|
| 21x21 | +4.762% |
| 7x13 | +15.385% |
| 13x7 | +7.143% |

The same errors, within 0.02 points, appear on the ngspice runs of each array in the matrix-array report. A square array cannot tell m from n, so every estimator test runs the 7x13 and 13x7 arrays as well. With m and n exchanged in the mean estimator, a uniform 7 x 13 array gives 49/169 of its g0.

## Numerical check on the exact network

`glimmerdelay dma-bounds` draws 10,000 arrays of g0 (1 + s z), with z standard normal and a fixed seed, for each array size and each s of 0.025, 0.05 and 0.1. It computes G_on and G_off from the closed forms above, and records the 99.9th and the 95th percentiles of the absolute error of each estimate against the drawn population. The closed forms agree with a nodal analysis of the same network within 1e-12 (`test_conductances_against_nodal_analysis`).

At s = 0.1 the 95th percentiles are 0.028% for g0 and 3.0% for sigma on the 21 x 21 array, and 0.11% and 7.9% on the 7 x 13 array. The g0 error grows as s^2, while the sigma error is mostly the sampling error of a residual mean square with (n - 1)(m - 1) degrees of freedom, so it hardly changes with s. The bounds, with the command that wrote them, are the last section of `config/dma.toml`.
