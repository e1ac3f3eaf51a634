* rc step of {label}, from the sections of a library
.lib {library} tt
v1 in 0 pwl(0 0 1n 0 1.01n 1)
c1 out 0 'cload'
.tran 10p 5n
.meas tran crossing when v(out)=0.5 rise=1
.end
