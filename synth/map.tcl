# Run as: yosys -c synth/map.tcl, with LIBERTY, DESIGN, TOP, NETLIST and STAT in the environment

# READ
yosys read_liberty -lib $::env(LIBERTY)
yosys read_verilog $::env(DESIGN)
yosys synth -top $::env(TOP) -flatten

# MAP
# ABC's default script ends in &nf, which crashes on a library without a buffer cell, as ours are.
# The classic mapper takes the same library.
yosys abc -script {+strash;dch,-f;map;topo} -liberty $::env(LIBERTY)
yosys opt_clean -purge
yosys rename -enumerate -pattern u% t:*

# CHECK
yosys select -assert-none {t:$*}
yosys check -assert

# WRITE
yosys tee -o $::env(STAT) stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr $::env(NETLIST)
