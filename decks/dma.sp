* glimmerdelay device matrix array {label}
.include {models}
.temp {temp}
.param rswitch={closed}

* Both terminals sit at 0 V, so every DUT is biased at Vds = 0 and Vgs = Vg. The switch gate source serves
* real connecting transistors and the parameter rswitch serves ideal ones; a deck uses one of the two.
vgate g 0 {gate}
vswitch s 0 {on}
vleft a 0 dc 0 ac 1
vright b 0 dc 0
.include array.sp

* Matrix state, then parallel state. Each takes the small-signal conductance at {frequency} Hz, and where the
* run is a DC check, the terminal current with a small voltage across the array either way for a central
* difference.
.control
set numdgt=12
save all {saved}
op
{gds}
let centre_on = {centre}
print centre_on
{probe}
ac lin 1 {frequency} {frequency}
let g_on = -real(i(vleft))
let g_on_right = real(i(vright))
print g_on g_on_right
{check_on}
{open}
op
let centre_off = {centre}
print centre_off
{probe_open}
ac lin 1 {frequency} {frequency}
let g_off = -real(i(vleft))
let g_off_right = real(i(vright))
print g_off g_off_right
{check_off}
.endc
.end
