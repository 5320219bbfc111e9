# Constraints of the hand pair

set_input_transition 0.05 [all_inputs]
set_load 0.02 [all_outputs]
