* glimmerdelay device sweep {label}
.include {models}
.temp {temp}

* The swept source sets node m, and the gate follows it plus a share of the drain voltage. A share of 0.5
* sweeps the midpoint gate voltage Vgs - Vds / 2 of a table; a share of 0 sweeps Vgs itself.
vdrain d 0 0
vgate m 0 0
egate g m d 0 {share}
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
