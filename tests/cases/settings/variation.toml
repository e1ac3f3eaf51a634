seed = 1

[sigma_vth_mv_per_fin]
nmos_rvt = 25.0
pmos_rvt = 25.0
nmos_lvt = 25.0
pmos_lvt = 25.0
nmos_slvt = 25.0
pmos_slvt = 25.0

[length]
sigma_nm = 0.5
