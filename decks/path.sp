* glimmerdelay path {label}
.include {models}
.include cells.sp
.temp {temp}
* The operating point goes straight to gmin stepping, because the first Newton solve failed on two mapped
* sensor decks, and a nodeset of logic levels mended one of them and broke the other.
.options abstol={abstol} noopiter

* SUPPLY AND SIDE INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
{sides}

* PATH START
* The corner's driver waveform, scaled to the set transition, leaves its rail once the design is at rest.
vin {start} 0 pwl({pwl})

* MAPPED DESIGN
{instances}

* OUTPUT LOADS
{loads}

* The output's level is read two steps before the end, because ngspice finds no value at the stop time itself.
.control
tran {step}p {t_stop}p 0 {step}p
meas tran path_delay trig v({start}) val={v_mid} {start_edge}=1 targ v({end}) val={v_mid} {end_edge}=1
{crossings}
meas tran level_end find v({end}) at={t_check}p
echo start = {t_start_s}
.endc
.end
