* tiny AND gate in the kit netlist's format
.subckt tiny_and2 A B VGND VNB VPB VPWR X
X0 a_59_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR B a_59_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 a_59_47# A a_145_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_145_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 X a_59_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 X a_59_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
