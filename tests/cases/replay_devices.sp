* Device lines for the replay's reader: a port list and a device continued
* on a second line, a comment between devices, an M line.
.subckt replay_other A VGND VNB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt replay_cell A SLEEP VGND VNB VPB VPWR
+ X
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
* the output stage
X1 X n1 VGND
+ VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
M2 VGND SLEEP X VNB sky130_fd_pr__special_nfet_01v8 w = 650000u l=150000u
.ends

.subckt replay_three_nets A VGND VPWR Y
X0 Y A VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt replay_resistor A VGND VNB VPWR
X0 A VGND VNB VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
