# SDF of a mapped design

read_liberty $env(OSOCVGEN_LIBERTY)
read_verilog $env(OSOCVGEN_NETLIST)
link_design $env(OSOCVGEN_DESIGN)
source [file join [file dirname [info script]] design_constraints.tcl]

# write six decimals, because the default three round an arc by up to 0.5 ps
write_sdf -digits 6 $env(OSOCVGEN_SDF)
