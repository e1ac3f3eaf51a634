* glimmerdelay chain {label}
.include {models}
.include cell.sp
.temp {temp}
.options abstol={abstol}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* START RAMP
* The chain settles between the rising and the falling start, so each edge begins from rest.
vin n0 0 pwl(0 0 {t_rise}p 0 {t_rise_end}p {vdd} {t_fall}p {vdd} {t_fall_end}p 0)

* STAGES
* Each stage drives the next and three copies of itself, and the last drives four copies; or each stage drives a
* capacitor, and an ideal copy of its output drives the next stage.
{stages}

.control
set wr_singlescale
set wr_vecnames
tran {step}p {t_stop}p 0 {step}p
meas tran stage_rise trig v(n{probe}) val={v_mid} fall=1 targ v(n{next}) val={v_mid} rise=1
meas tran stage_fall trig v(n{probe}) val={v_mid} rise=1 targ v(n{next}) val={v_mid} fall=1
meas tran level_rise find v(n{probe}) at={t_fall}p
meas tran level_fall find v(n{probe}) at={t_check}p
wrdata edge.txt v(n{probe})
.endc
.end
