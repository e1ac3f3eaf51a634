* glimmerdelay arc {label}
.include {models}
.include cell.sp
.temp {temp}

* SUPPLY AND SIDE INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
{sides}

* INPUT RAMP, RISE THEN FALL
vin {pin} 0 pwl(0 0 {t_rise}p 0 {t_rise_end}p {vdd} {t_fall}p {vdd} {t_fall_end}p 0)

xcell {ports} {cell}
cload y 0 {load}f

.tran {step}p {t_stop}p 0 {step}p

* FIRST EDGE
* The last crossings of the window are taken, so a feed-through dip across a threshold is passed over.
.meas tran delay_a trig v({pin}) val={v_mid} rise=1 targ v(y) val={v_mid} {edge_a}=last from={t_rise}p to={t_fall}p
.meas tran slew_a trig v(y) val={v_a_from} {edge_a}=last from={t_rise}p to={t_fall}p targ v(y) val={v_a_to} {edge_a}=last from={t_rise}p to={t_fall}p
.meas tran charge_vdd_a integ i(vdd) from={t_rise}p to={t_fall}p
.meas tran charge_in_a integ i(vin) from={t_rise}p to={t_fall}p
.meas tran leak_a avg i(vdd) from={quiet_a}p to={settled_a}p
.meas tran level_start find v(y) at={t_rise}p
.meas tran level_a find v(y) at={settled_a}p
.meas tran window_a param='{t_fall}p-{t_rise}p'

* SECOND EDGE
.meas tran delay_b trig v({pin}) val={v_mid} fall=1 targ v(y) val={v_mid} {edge_b}=last from={t_fall}p to={t_last}p
.meas tran slew_b trig v(y) val={v_b_from} {edge_b}=last from={t_fall}p to={t_last}p targ v(y) val={v_b_to} {edge_b}=last from={t_fall}p to={t_last}p
.meas tran charge_vdd_b integ i(vdd) from={t_fall}p to={t_last}p
.meas tran charge_in_b integ i(vin) from={t_fall}p to={t_last}p
.meas tran leak_b avg i(vdd) from={quiet_b}p to={t_last}p
.meas tran level_b find v(y) at={t_last}p
.meas tran window_b param='{t_last}p-{t_fall}p'
.end
