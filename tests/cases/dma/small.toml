kit = "asap7"
devices = "config/devices.toml"
process = "TT"
temp = 25
length_nm = 20.0
dut_nfin = 1
build = "build/test_dma_small"

[measure]
frequency_hz = 1.0
ideal_ohm = [1e-3, 1e12]
dc_mv = 1.0
dc_ppm = 1000.0
dc_difference_percent = 0.2
network_ppm = 100.0

[switch]
nfin = 140
on = 1.0
off = -0.2
ratio = 100.0

[estimators]
arrays = ["3x4", "4x3"]
dut = "n_R"
gate = [0.70, 0.80]
relative_most = 0.1

[switches]
array = "3x4"
dut = "n_R"
gate = [0.80]
kinds = ["p_SL"]

[resistors]
array = "3x4"
dut = "n_R"
gate = [0.80]
mean_ohm = [100.0]
spread_percent = [30.0]

[hand]
array = "4x3"
dut = "n_R"
gate = 0.80
mean_ohm = 100.0
spread_percent = 30.0
ppm = 100.0

[budget]
dma = 8

[bounds_run]
seed = 1
draws = 2000
quantile = 99.9
relative = [0.025, 0.05, 0.1]

# BOUNDS
# Written by python3 -m glimmerdelay dma-bounds --config tests/cases/dma/small.toml --write.
# Every line below is replaced on each run.

[bounds."3x4"]
relative = [0.025, 0.05, 0.1]
g0_percent = [0.0683, 0.3122, 1.1685]
sigma_percent = [69.6156, 64.8011, 71.1197]
interaction_percent = [4.3314, 8.0386, 16.7301]
g0_p95_percent = [0.0311, 0.1317, 0.5134]
sigma_p95_percent = [37.2889, 37.5224, 36.25]
interaction_p95_percent = [1.8358, 3.8876, 7.9899]

[bounds."4x3"]
relative = [0.025, 0.05, 0.1]
g0_percent = [0.0525, 0.2421, 0.9901]
sigma_percent = [66.5718, 63.6206, 67.4781]
interaction_percent = [3.3055, 6.5351, 13.9152]
g0_p95_percent = [0.0237, 0.0937, 0.4105]
sigma_p95_percent = [36.9033, 36.6939, 37.3654]
interaction_p95_percent = [1.593, 2.9072, 6.3874]
