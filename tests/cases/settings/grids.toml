loads = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

[slew]
probe_ps = [5.0, 80.0]
probe_window_ps = 60.0
ratio = 2.0
below = 0.8
above = 1.25
last_rounds = 6
widen_rounds = 1

[refine]
percent = 2.5
ps = 1.0
rounds = 3

[arc]
percent = 5.0
ps = 2.0

[transition]
share = [0.1, 0.5]

[transient]
settle_ps = 20.0
steps_per_ramp = 10.0
steps_per_window = 400.0
rail_share = 0.02
