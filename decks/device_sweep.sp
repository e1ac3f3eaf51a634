* glimmerdelay device sweep {label}
.include {models}
.temp {temp}

* The swept source sets node m, and the gate follows it plus a share of the drain voltage. A share of 0.5
* sweeps the midpoint gate voltage Vgs - Vds / 2 of a table; a share of 0 sweeps Vgs itself.
vdrain d 0 0
vgate m 0 0
egate g m d 0 {share}

* Every device n<k> reaches its nodes through zero-volt sources vd<k>, vg<k>, vs<k> and vb<k>, whose currents
* are the currents into its four terminals. The deck saves them beside the model's own terminal currents ideff,
* igtot, iseff and isub, which equal them at an operating point solved from scratch. In a sweep the sources'
* currents are only as good as the solver's current tolerance (1 pA), and a current read through the model's
* 1 mOhm drain or source resistance at a node near 1 V is rounded to about 1e-13 A, so the tables take the
* model's terminal currents (doc/devices.md gives the figures).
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
