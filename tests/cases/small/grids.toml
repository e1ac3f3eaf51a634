# Coarse grids for builds inside the tests: two loads, a wide slew ratio and no refinement
loads = [0.72, 5.76]

[slew]
probe_ps = [5.0, 80.0]
probe_window_ps = 60.0
ratio = 16.0
below = 0.8
above = 1.25
last_rounds = 6
widen_rounds = 1

[refine]
percent = 2.5
ps = 1.0
rounds = 0

[arc]
percent = 5.0
ps = 2.0

[waveform]
kit = "asap7"
flavour = "L"                   # the chain whose fifth stage gives the slew, and whose loaded chain the waveform
flavours = ["R", "L", "SL"]     # chains of fanout four run for their stage delays, which scale the windows of a corner
shape_load_ff = 3.0
build = "build/waveform"
guess_stage_ps = 500.0          # above INVx2_R's 470 ps at 0.30 V
coarse_steps_per_stage = 100.0
steps_per_stage = 200.0
stages_per_edge = 40.0          # each edge's time before the next starts, in stage delays
start_stages = 2.0              # the chain's start ramp, in stage delays
abstol = 1e-10                  # at 1e-12 the R chain at 0.35 V stalls in 0.35 ps steps, and at 1e-14 it takes minutes

[transient]
settle_ps = 20.0
steps_per_ramp = 10.0
steps_per_window = 400.0
rail_share = 0.02
