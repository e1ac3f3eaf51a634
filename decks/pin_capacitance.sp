* glimmerdelay pin capacitance {label}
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

* The input charge is taken up to the input's delay threshold, where the driving cell's delay ends. The Miller
* charge of the cell's own output edge, which mostly comes later, is left out.
.control

* RISING INPUT
tran {step}p {t_stop}p 0 {step}p
meas tran charge_a integ i(vin) from={t_start}p to={t_half}p

* FALLING INPUT
alter @vin[pwl] = [ {fall_pwl} ]
tran {step}p {t_stop}p 0 {step}p
meas tran charge_b integ i(vin) from={t_start}p to={t_half}p
.endc
.end
