# Two off-grid points for the row reader tests

[[unseen_point]]
name = "inverter_fall"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
output = "Y"
when = ""
table = "cell_fall"
slew_ps = 1500.0
load_ff = 622.0

[[unseen_point]]
name = "mux_rise_transition"
cell = "sky130_fd_sc_hd__mux2i_2"
pin = "A0"
output = "Y"
when = "!A1&!S"
table = "rise_transition"
slew_ps = 300
load_ff = 40.5
