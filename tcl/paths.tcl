# Three-stage path timing

# the chain list comes from osocvgen.qa.paths, which names it in OSOCVGEN_PATH_LIST
source $::env(OSOCVGEN_PATH_LIST)
read_liberty $library

foreach chain $chains {
  lassign $chain name netlist slew load cases quiet
  read_verilog $netlist
  link_design $name
  foreach {port level} $cases {
    set_case_analysis $level [get_ports $port]
  }

  # disable the side inputs' arcs too, because OpenSTA 3.1.0 still takes the largest slew over
  # arcs that case analysis holds constant when it passes a slew to the next stage
  foreach {instance pin output} $quiet {
    set_disable_timing -from $pin -to $output [get_cells $instance]
  }
  set_input_transition $slew [get_ports path_in]
  set_load $load [get_ports path_out]

  # one report for each input edge
  foreach edge {rise fall} {
    puts "OSOC-PATH $name $edge"
    report_checks -unconstrained -${edge}_from [get_ports path_in] -to [get_ports path_out] \
      -digits 6 -fields {slew cap input_pins}
  }
}
puts "OSOC-END"
