# Coarse grids for builds inside the tests: two loads, a wide slew ratio and no refinement
loads = [0.72, 5.76]

[slew]
probe_ps = [5.0, 80.0]
probe_window_ps = 60.0
ratio = 16.0
below = 0.8
above = 1.25
widen_rounds = 1

[refine]
percent = 2.5
ps = 1.0
rounds = 0

[arc]
percent = 5.0
ps = 2.0

[transient]
settle_ps = 20.0
steps_per_ramp = 10.0
steps_per_window = 400.0
rail_share = 0.02
