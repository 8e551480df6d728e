* the NAND2 of two_finger.sp with its stack's middle node feeding a second
* branch, a pull-down of the inner node a_other gated by C
.subckt shared_middle A B C VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Y A a_mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_mid B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 a_other C a_mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 VPWR C a_other VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
