kit = "asap7"
process = "TT"
temp = 25
flavours = ["R", "L", "SL"]
length_nm = 20.0
build = "build/devices"

[table]
gate = [-1.10, 1.10]
drain = [0.0, 1.20]
step = 0.01
length_sigmas = [-3, -2, -1, 0, 1, 2, 3]

[curves]
linear = 0.05
saturated = 0.70
gate = [-0.20, 0.90]
gate_step = 0.001
drain = [0.0, 0.90]
drain_step = 0.01
family = [0.10, 0.70]
family_step = 0.10

[threshold]
current_na = 100.0
fin_width_nm = 70.5
model_divisor = 3

[playback]
length_sigmas = [0.5, 2.5]
gate = [-0.50, 0.90]
reverse_gate = [-0.90, 0.50]
drain = 1.20
edge_drain = 0.20
current_percent = 1.0
current_floor_fa = 10.0
charge_percent = 1.0

[scaling]
nfin = [1, 2, 3, 6]
step = 0.05
percent = 1.0

[shift]
mv = 30.0
tolerance_mv = 1.0

[budget]
tables = 6
curves = 12
playback = 12
scaling = 6
