* capcell: an ideal capacitor on A, for the pin capacitance check
.subckt capcell A VGND VNB VPB VPWR Y
cpin A VGND 2.5f
rout Y VGND 10k
.ends
