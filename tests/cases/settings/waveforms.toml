# A straight ramp in the form of the waveform file, so these cases do not follow the chain runs
[tt_0p70v]
command = "written for the test cases"
commit = "none"
stage_ps = { R = 19.7, L = 16.1, SL = 14.0 }
slew_ps = 22.1
departure = { rise = 0.0, fall = 0.0 }
points = [[0.0, 0.0], [1.25, 1.0]]
