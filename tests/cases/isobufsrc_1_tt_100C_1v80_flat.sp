* lpflow_isobufsrc_1 written flat, with its own sources, at tt_100C_1v80 in state A&!SLEEP
@models@
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12
.temp 100
vvpwr vpwr 0 dc 1.8
vvpb vpb 0 dc 1.8
vvgnd vgnd 0 dc 0
vvnb vnb 0 dc 0
va a 0 dc 1.8
vsleep sleep 0 dc 0
* the six devices of the kit's netlist under their own names
x0 a_74_47# a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
x1 x a_74_47# vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x2 vgnd sleep x vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x3 a_74_47# a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x4 vpwr sleep a_265_297# vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
x5 a_265_297# a_74_47# x vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
set num_threads=1
set numdgt=12
op
print i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) i(va) i(vsleep) v(x)
.endc
.end
