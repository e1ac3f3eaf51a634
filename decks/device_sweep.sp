* glimmerdelay device sweep {label}
.include {models}
.temp {temp}

vdrain d 0 0
vgate g 0 0
{devices}

* The gate sweep is inner, so each row of sweep.txt is one gate voltage at the drain voltage v(d).
.control
set wr_singlescale
set wr_vecnames
save {vectors}
dc vgate {gate} vdrain {drain}
wrdata sweep.txt {vectors}
.endc
.end
