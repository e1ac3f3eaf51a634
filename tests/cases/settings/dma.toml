# Device matrix array: the estimators against the known population, real against ideal switches, series
# resistors, and hand values. Gate voltages are magnitudes, applied with the sign of the DUT type.
kit = "asap7"
devices = "config/devices.toml"
process = "TT"
temp = 25
length_nm = 20.0
dut_nfin = 1
build = "build/dma"

# G is the small-signal conductance with both terminals at 0 V, weighted from the left and right terminal
# currents. Ideal switches are resistors, closed and then open. The DC check takes the central difference of
# the left terminal current with dc_mv across the array either way, on every run with ideal switches. Every
# run with ideal switches must give back G from the network of its printed gds and resistors.
[measure]
frequency_hz = 1.0
ideal_ohm = [1e-3, 1e12]
dc_mv = 1.0
dc_ppm = 1000.0
dc_difference_percent = 0.2
network_ppm = 100.0

# Real connecting transistors. Gate voltages are in the nfet sense and are negated for a pfet. When on, the
# switch's gds must be ratio times the DUTs' mean gds, and when off a ratio-th of it.
[switch]
nfin = 140
on = 1.0
off = -0.2
ratio = 100.0

# The population's relative deviation must not pass relative_most at these gate voltages.
[estimators]
arrays = ["21x21", "7x13", "13x7"]
dut = "n_R"
gate = [0.50, 0.60, 0.70, 0.80]
relative_most = 0.1

# The first kind is the study's switch, whose ratios are bound. The others are reported beside it.
[switches]
array = "21x21"
dut = "n_R"
gate = [0.20, 0.80]
kinds = ["p_SL", "n_SL"]

# Drain-side resistors, uniform with a standard deviation of spread_percent of the mean
[resistors]
array = "21x21"
dut = "n_R"
gate = [0.80]
mean_ohm = [70.0, 100.0]
spread_percent = [10.0, 20.0, 30.0]

# DUTs without variation, with resistors of one mean and no spread, and of the same mean with a spread
[hand]
array = "7x13"
dut = "n_R"
gate = 0.80
mean_ohm = 100.0
spread_percent = 30.0
ppm = 100.0

[budget]
dma = 40

# Exact-network draws of normal branch conductances for the estimator bounds
[bounds_run]
seed = 1
draws = 10000
quantile = 99.9
relative = [0.025, 0.05, 0.1]

# BOUNDS
# Written by python3 -m glimmerdelay dma-bounds --config config/dma.toml --write.
# Every line below is replaced on each run.

[bounds."21x21"]
relative = [0.025, 0.05, 0.1]
g0_percent = [0.0036, 0.0147, 0.0573]
sigma_percent = [4.0258, 3.627, 4.5836]
interaction_percent = [0.5446, 1.252, 3.3645]
g0_p95_percent = [0.0017, 0.0071, 0.0279]
sigma_p95_percent = [2.0434, 2.2009, 3.0175]
interaction_p95_percent = [0.3233, 0.7499, 2.1205]

[bounds."7x13"]
relative = [0.025, 0.05, 0.1]
g0_percent = [0.0146, 0.0568, 0.2392]
sigma_percent = [13.9964, 13.7462, 14.1273]
interaction_percent = [1.4471, 2.8433, 7.5885]
g0_p95_percent = [0.0069, 0.028, 0.1146]
sigma_p95_percent = [7.1988, 7.2366, 7.929]
interaction_p95_percent = [0.7026, 1.5049, 3.5842]

[bounds."13x7"]
relative = [0.025, 0.05, 0.1]
g0_percent = [0.0112, 0.0443, 0.1823]
sigma_percent = [13.8043, 14.1396, 13.5453]
interaction_percent = [1.1824, 2.3594, 6.006]
g0_p95_percent = [0.0048, 0.0186, 0.0765]
sigma_p95_percent = [7.188, 7.3461, 7.7609]
interaction_p95_percent = [0.6319, 1.344, 3.1464]
