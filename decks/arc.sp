* glimmerdelay arc {label}
.include {models}
.include cell.sp
.temp {temp}
{options}

* SUPPLY AND SIDE INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
{sides}

* INPUT EDGE
* The corner's driver waveform, scaled to the index slew, leaves its rail at the start.
vin {pin} 0 pwl({rise_pwl})

xcell {ports} {cell}
cload y 0 {load}f

* Each edge starts from its own operating point, because internal nodes of a stack keep the charge
* an earlier edge left them for longer than any window. The last crossings of the window are taken,
* so a feed-through dip across a threshold is passed over.
.control

* RISING INPUT
tran {step}p {t_stop}p 0 {step}p
meas tran delay_a trig v({pin}) val={v_mid} rise=1 targ v(y) val={v_mid} {edge_a}=last from={t_start}p to={t_last}p
meas tran slew_a trig v(y) val={v_a_from} {edge_a}=last from={t_start}p to={t_last}p targ v(y) val={v_a_to} {edge_a}=last from={t_start}p to={t_last}p
meas tran charge_vdd_a integ i(vdd) from={t_start}p to={t_last}p
meas tran charge_in_a integ i(vin) from={t_start}p to={t_last}p
meas tran idle_a avg i(vdd) from={t_idle}p to={t_start}p
meas tran cross_a when v(y)={v_mid} {edge_a}=last from={t_start}p to={t_last}p
meas tran level_start find v(y) at={t_start}p
meas tran level_a find v(y) at={t_last}p

* FALLING INPUT
alter @vin[pwl] = [ {fall_pwl} ]
tran {step}p {t_stop}p 0 {step}p
meas tran delay_b trig v({pin}) val={v_mid} fall=1 targ v(y) val={v_mid} {edge_b}=last from={t_start}p to={t_last}p
meas tran slew_b trig v(y) val={v_b_from} {edge_b}=last from={t_start}p to={t_last}p targ v(y) val={v_b_to} {edge_b}=last from={t_start}p to={t_last}p
meas tran charge_vdd_b integ i(vdd) from={t_start}p to={t_last}p
meas tran charge_in_b integ i(vin) from={t_start}p to={t_last}p
meas tran idle_b avg i(vdd) from={t_idle}p to={t_start}p
meas tran cross_b when v(y)={v_mid} {edge_b}=last from={t_start}p to={t_last}p
meas tran level_b_start find v(y) at={t_start}p
meas tran level_b find v(y) at={t_last}p

echo start = {t_start_s}
echo window_a = {window_s}
echo window_b = {window_s}
.endc
.end
