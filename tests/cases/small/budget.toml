# Runs of one small build of INVx2_R
[small]
prepass = 10
tables = 40
capacitance = 2
leakage = 4
second = 0
