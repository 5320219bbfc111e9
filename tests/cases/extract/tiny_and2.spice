* tiny_and2 in the extraction step's written format
* 6 devices, 3 capacitors, 0.3 fF in all
.subckt tiny_and2 A B VGND VNB VPB VPWR X
X0 VGND B a_145_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0441 ps=0.63 w=0.42 l=0.15
X1 X a_59_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.1092 ps=1.36 w=0.65 l=0.15
X2 a_59_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 a_145_47# A a_59_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1092 ps=1.36 w=0.42 l=0.15
X4 VPWR B a_59_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 X a_59_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.0567 ps=0.69 w=1 l=0.15
C0 A B 0.05f
C1 VGND X 0.2f
C2 VPWR a_59_47# 0.05f
.ends
