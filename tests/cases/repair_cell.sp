* A made-up inverter for the repair tests. Its pull-down ends on
* n_floating, which no port reaches, and its pull-up is continued on a
* second line. n_commented is named in a comment and by no device.
.subckt repair_other A VGND VNB VPWR Y
X0 Y A n_floating VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt repair_cell A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
* n_commented
X1 Y A n_floating VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 n_floating A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
