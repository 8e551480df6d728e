* the two series NMOS of the kit's nand2_1 in state !A&B, with the VGND current through a sense source
@models@
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12 numdgt=12
.temp @temp@
vy y 0 dc @vdd@
va a 0 dc 0
vb b 0 dc @vdd@
vvgnd vgnd 0 dc 0
vvnb vnb 0 dc 0
* the kit's X2 has its VGND end on the sense source
vsense rail vgnd dc 0
X2 rail B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.control
set num_threads=1
set numdgt=12
op
print i(vsense)
.endc
.end
