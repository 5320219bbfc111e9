# Timed paths through mapped designs

# the row list, the library and the constraints come from osocvgen.qa.design_paths, which names the list in
# OSOCVGEN_PATH_LIST
source $::env(OSOCVGEN_PATH_LIST)
read_liberty $library

foreach entry $designs {
  lassign $entry design netlist rows
  read_verilog $netlist
  link_design $design
  source $constraints

  foreach row $rows {
    lassign $row name from to held load
    # a row's own load on every output, in place of the constraints' load
    if {$load ne ""} {
      set_load $load [all_outputs]
    }
    foreach {port level} $held {
      set_case_analysis $level [get_ports $port]
    }

    # max and min for each input edge
    foreach edge {rise fall} {
      foreach delay {max min} {
        puts "OSOC-DESIGN-PATH $name $edge $delay"
        report_checks -unconstrained -path_delay $delay -${edge}_from [get_ports $from] -to [get_ports $to] \
          -digits 6 -fields {slew cap input_pins}
      }
    }
    foreach {port level} $held {
      unset_case_analysis [get_ports $port]
    }
    if {$load ne ""} {
      source $constraints
    }
  }
}
puts "OSOC-END"
