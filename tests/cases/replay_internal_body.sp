* Subcircuits for the replay's body split. replay_internal_body has one
* device, whose body is on an internal net and keeps it. Each collision
* cell has a net that already carries the name of a body port, on a
* device terminal or, in another case, on its .subckt line.

.subckt replay_internal_body A VGND VNB VPB VPWR Y
X0 Y A VGND n_body sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt replay_body_collision A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VPB_body_X0 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt replay_body_port_collision A VGND VNB VPB VPWR Y vnb_body_x1
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
