# Delay calculation of every instance arc

# Each arc is printed by report_dcalc's own procedure, behind a line that names the instance,
# the pins, the role and the when condition, because report_dcalc -from -to names no condition
# and a pin pair of a cell with side states has one arc set for each
read_liberty $::env(VIEWS_LIBERTY)
read_verilog $::env(VIEWS_NETLIST)
link_design $::env(VIEWS_DESIGN)
source [file join [file dirname [info script]] design_constraints.tcl]

set scene [sta::cmd_scene]
foreach inst [get_cells -hierarchical *] {
  set name [get_full_name $inst]
  set pins [get_pins -of_objects $inst]
  foreach pin $pins {
    foreach vertex [$pin vertices] {
      set iter [$vertex out_edge_iterator]
      while {[$iter has_next]} {
        set edge [$iter next]
        if {[$edge role] == "wire"} {
          continue
        }
        set from [get_name [[[$edge from] pin] port]]
        set to [get_name [[[$edge to] pin] port]]
        foreach min_max {min max} {
          puts "ARC $name $from $to $min_max role {[$edge role]} when {[$edge cond]}"
          sta::report_edge_dcalc $edge $scene $min_max 9
        }
      }
      $iter finish
    }
  }
}
puts "END"
