[ci]
prepass = 40
tables = 2400
capacitance = 20
leakage = 20
second = 20

[library]
prepass = 320
tables = 24000
capacitance = 120
leakage = 120
second = 20
