# Design constraints

# drive every input with a 40 ps ramp and load every output with 6 fF (library units: ns and pF)
set_input_transition 0.04 [all_inputs]
set_load 0.006 [all_outputs]
