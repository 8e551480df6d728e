* lpflow_clkinvkapwr_4 written flat, with its own sources, in state !A
.lib @model_file@ tt
.options gmin=1e-18 abstol=1e-16 reltol=1e-6
.temp 25
vkapwr kapwr 0 dc 1.8
vvpwr vpwr 0 dc 1.8
vvpb vpb 0 dc 1.8
vvgnd vgnd 0 dc 0
vvnb vnb 0 dc 0
va a 0 dc 0
* the four parallel NMOS and six parallel PMOS of the kit's netlist
xp0 kapwr a y vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xp1 y a kapwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xp5 kapwr a y vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xp7 y a kapwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xp8 y a kapwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xp9 kapwr a y vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xn2 vgnd a y vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3 y a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4 vgnd a y vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn6 y a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
set num_threads=1
set numdgt=12
op
print i(vkapwr) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) v(y)
.endc
.end
