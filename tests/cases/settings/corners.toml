[tt_0p70v]
process = "TT"
vdd = 0.70
temp = 25
window_ps = 60.0
window_ps_per_ff = 40.0
