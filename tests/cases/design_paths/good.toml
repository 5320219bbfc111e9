# Rows of the design path tests

[[design_path]]
name = "adder4_a0_cout"
design = "adder4"
from = "a[0]"
to = "cout"
sense = "positive"
held = {"a[1]" = 1, "a[2]" = 1, "a[3]" = 1, "b[0]" = 1, "b[1]" = 0, "b[2]" = 0, "b[3]" = 0, cin = 0}

# an output driven by ebufn_2, enabled
[[design_path]]
name = "bus_driver_a0_bus0"
design = "bus_driver"
from = "a[0]"
to = "bus[0]"
sense = "positive"
held = {"a[1]" = 0, "a[2]" = 0, "a[3]" = 0, "b[0]" = 0, "b[1]" = 0, "b[2]" = 0, "b[3]" = 0, enable = 1}
