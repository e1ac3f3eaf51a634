* glimmerdelay leakage {label}
.include {models}
.include cell.sp
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
{inputs}
xcell {ports} {cell}

.control
op
print i(vdd)
{prints}
.endc
.end
