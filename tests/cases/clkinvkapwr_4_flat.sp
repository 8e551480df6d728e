* lpflow_clkinvkapwr_4 written flat, with its own sources, in state !A
.lib @model_file@ tt
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12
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
print @m.xp0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xp1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp1.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xp5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp5.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xp7.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp7.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xp8.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp8.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xp9.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp9.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[vds] @m.xn2.msky130_fd_pr__nfet_01v8[ibd] @m.xn2.msky130_fd_pr__nfet_01v8[ibs] @m.xn2.msky130_fd_pr__nfet_01v8[igidl] @m.xn2.msky130_fd_pr__nfet_01v8[igisl] @m.xn2.msky130_fd_pr__nfet_01v8[isub] @m.xn2.msky130_fd_pr__nfet_01v8[igs] @m.xn2.msky130_fd_pr__nfet_01v8[igd] @m.xn2.msky130_fd_pr__nfet_01v8[igb] @m.xn2.msky130_fd_pr__nfet_01v8[igcs] @m.xn2.msky130_fd_pr__nfet_01v8[igcd]
print @m.xn3.msky130_fd_pr__nfet_01v8[id] @m.xn3.msky130_fd_pr__nfet_01v8[vds] @m.xn3.msky130_fd_pr__nfet_01v8[ibd] @m.xn3.msky130_fd_pr__nfet_01v8[ibs] @m.xn3.msky130_fd_pr__nfet_01v8[igidl] @m.xn3.msky130_fd_pr__nfet_01v8[igisl] @m.xn3.msky130_fd_pr__nfet_01v8[isub] @m.xn3.msky130_fd_pr__nfet_01v8[igs] @m.xn3.msky130_fd_pr__nfet_01v8[igd] @m.xn3.msky130_fd_pr__nfet_01v8[igb] @m.xn3.msky130_fd_pr__nfet_01v8[igcs] @m.xn3.msky130_fd_pr__nfet_01v8[igcd]
print @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[vds] @m.xn4.msky130_fd_pr__nfet_01v8[ibd] @m.xn4.msky130_fd_pr__nfet_01v8[ibs] @m.xn4.msky130_fd_pr__nfet_01v8[igidl] @m.xn4.msky130_fd_pr__nfet_01v8[igisl] @m.xn4.msky130_fd_pr__nfet_01v8[isub] @m.xn4.msky130_fd_pr__nfet_01v8[igs] @m.xn4.msky130_fd_pr__nfet_01v8[igd] @m.xn4.msky130_fd_pr__nfet_01v8[igb] @m.xn4.msky130_fd_pr__nfet_01v8[igcs] @m.xn4.msky130_fd_pr__nfet_01v8[igcd]
print @m.xn6.msky130_fd_pr__nfet_01v8[id] @m.xn6.msky130_fd_pr__nfet_01v8[vds] @m.xn6.msky130_fd_pr__nfet_01v8[ibd] @m.xn6.msky130_fd_pr__nfet_01v8[ibs] @m.xn6.msky130_fd_pr__nfet_01v8[igidl] @m.xn6.msky130_fd_pr__nfet_01v8[igisl] @m.xn6.msky130_fd_pr__nfet_01v8[isub] @m.xn6.msky130_fd_pr__nfet_01v8[igs] @m.xn6.msky130_fd_pr__nfet_01v8[igd] @m.xn6.msky130_fd_pr__nfet_01v8[igb] @m.xn6.msky130_fd_pr__nfet_01v8[igcs] @m.xn6.msky130_fd_pr__nfet_01v8[igcd]
.endc
.end
