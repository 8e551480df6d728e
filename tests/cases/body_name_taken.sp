* an inverter with an internal net named as the body port of its NMOS
.subckt body_name_taken A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VNB_body_X1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VNB_body_X1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
