* a NAND2 whose NMOS stack positions are two fingers each, one of each pair
* drawn with source and drain reversed
.subckt two_finger A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Y A a_mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_mid A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 a_mid B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 VGND B a_mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
