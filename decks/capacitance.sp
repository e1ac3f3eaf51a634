* glimmerdelay small-signal input capacitance across the swing {label}
.include {models}
.include cell.sp
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
{sides}
vin {pin} 0 dc 0 ac 1
xcell {ports} {cell}
cload y 0 {load}f

* AC admittance at each input level, the output following its transfer curve
.control
compose levels start=0 stop={vdd} step={level_step}
let count = length(levels)
let capacitance = vector(count)
let index = 0
while index < count
  let level = levels[index]
  alter vin dc = $&level
  ac lin 1 {frequency} {frequency}
  let capacitance[index] = -imag(i(vin)) / (2 * pi * {frequency})
  destroy ac1
  let index = index + 1
end
let mean = 0
let index = 1
while index < count
  let mean = mean + (capacitance[index] + capacitance[index - 1]) / 2 * (levels[index] - levels[index - 1])
  let index = index + 1
end
let swing_capacitance = mean / (levels[count - 1] - levels[0])
print swing_capacitance
.endc
.end
