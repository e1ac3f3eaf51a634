[tt_0p70v]
process = "TT"
vdd = 0.70 V
