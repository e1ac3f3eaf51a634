* glimmerdelay device curves {label}
.include {models}
.include device.sp
.temp {temp}

vdrain d 0 {linear}
vgate g 0 0
xdut d g 0 0 dut

.control
set wr_singlescale
set wr_vecnames
save v(d) v(g) {current}

* ID-VG, LINEAR AND SATURATED
dc vgate {gate}
wrdata idvg_linear.txt {current}
alter vdrain dc={saturated}
dc vgate {gate}
wrdata idvg_saturated.txt {current}

* ID-VD FAMILY
dc vdrain {drain} vgate {family}
wrdata idvd.txt v(g) {current}

* MODEL THRESHOLD
alter vdrain dc={linear}
alter vgate dc={linear}
op
print {threshold}
.endc
.end
