* rc step of {label}, its capacitance from an included file
.include {values}
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 'cload'
.tran 10p 5n
.meas tran crossing when v(out)=0.5 rise=1
.end
