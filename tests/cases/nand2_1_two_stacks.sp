* nand2_1 with a second n stack beside the kit's, through its own middle node, so that two series chains join Y to VGND
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND B second VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 second A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
