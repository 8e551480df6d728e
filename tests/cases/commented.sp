* two copies of one inverter, the second with comment lines in its body

.subckt plain A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt commented A VGND VNB VPB VPWR Y
* pull-down
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
*pull-up, no space after the star
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
    * indented comment
.ends
