* an inverter whose PMOS sits in a well net of its own, for the body copy
.subckt internal_body A VGND VNB VPB VPWR Y
X0 Y A VPWR well sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 well VPB well VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
