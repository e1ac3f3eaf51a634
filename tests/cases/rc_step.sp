* rc step of {label}
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 {capacitance}f
.tran 10p {stop}n
.meas tran crossing when v(out)=0.5 rise=1
.end
