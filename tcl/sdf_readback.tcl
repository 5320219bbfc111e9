# SDF read-back of a mapped design

proc section {name body} {
  puts "osocvgen: begin $name"
  uplevel 1 $body
  puts "osocvgen: end $name"
}

read_liberty $env(OSOCVGEN_LIBERTY)
read_verilog $env(OSOCVGEN_NETLIST)
link_design $env(OSOCVGEN_DESIGN)
source [file join [file dirname [info script]] design_constraints.tcl]

section units {
  report_units
}
section outputs {
  puts [llength [all_outputs]]
}

# time the worst path to every output from the library
set paths [expr {[llength [all_outputs]] + 1}]
foreach delay {max min} {
  section "unannotated $delay" {
    report_checks -unconstrained -path_delay $delay -group_path_count $paths -endpoint_path_count 1 -digits 6
  }
}

section read_sdf {
  read_sdf $env(OSOCVGEN_SDF)
}

# time them again from the SDF
foreach delay {max min} {
  section "annotated $delay" {
    report_checks -unconstrained -path_delay $delay -group_path_count $paths -endpoint_path_count 1 -digits 6
  }
}

section annotation {
  report_annotated_delay -report_unannotated
}
