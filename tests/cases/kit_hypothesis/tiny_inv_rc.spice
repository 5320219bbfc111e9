* tiny inverter in the format of signoff's RC extraction, with wiring resistance
.subckt tiny_inv A VGND VNB VPB VPWR Y
X0 Y__t1 A__t1 VPWR__t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y__t2 A__t2 VGND__t1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Rw0 A A__t1 12.5
Rw1 A A__t2 13.1
Rw2 Y Y__t1 20.4
Rw3 Y Y__t2 18.9
Rw4 VPWR VPWR__t1 3.2
Rw5 VGND VGND__t1 3.1
Cw0 Y VGND 4.1e-16
Cw1 A VGND 2.2e-16
.ends tiny_inv
