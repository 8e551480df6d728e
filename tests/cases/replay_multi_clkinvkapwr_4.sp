* galeak replay deck: sky130_fd_sc_hd__lpflow_clkinvkapwr_4, one .op of every state
* written by the replay of commit c2933e1 with one instance per state. The test fills in the section's model lines and the paths of the kit's files.
* models: section tt of @model_file@
@models@
.include @netlist@

.options gmin=1e-18 abstol=1e-16 reltol=1e-6 numdgt=12 
.temp 25.000000000

* one instance per state, each with its own sources
v1_a s1_a 0 dc 0
v1_kapwr s1_kapwr 0 dc 1.8000000000
v1_vgnd s1_vgnd 0 dc 0.0000000000
v1_vnb s1_vnb 0 dc 0.0000000000
v1_vpb s1_vpb 0 dc 1.8000000000
v1_vpwr s1_vpwr 0 dc 1.8000000000
xs1 s1_a s1_kapwr s1_vgnd s1_vnb s1_vpb s1_vpwr s1_y sky130_fd_sc_hd__lpflow_clkinvkapwr_4
v2_a s2_a 0 dc 1.8
v2_kapwr s2_kapwr 0 dc 1.8000000000
v2_vgnd s2_vgnd 0 dc 0.0000000000
v2_vnb s2_vnb 0 dc 0.0000000000
v2_vpb s2_vpb 0 dc 1.8000000000
v2_vpwr s2_vpwr 0 dc 1.8000000000
xs2 s2_a s2_kapwr s2_vgnd s2_vnb s2_vpb s2_vpwr s2_y sky130_fd_sc_hd__lpflow_clkinvkapwr_4

* node values at the end of the write transient, held states only
* none

.control
set num_threads=1
set numdgt=12
op
print i(v1_a)
print i(v1_kapwr)
print i(v1_vgnd)
print i(v1_vnb)
print i(v1_vpb)
print i(v1_vpwr)
print v(s1_y)
print @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x1.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs1.x2.msky130_fd_pr__nfet_01v8[id] @m.xs1.x2.msky130_fd_pr__nfet_01v8[vds] @m.xs1.x2.msky130_fd_pr__nfet_01v8[ibd] @m.xs1.x2.msky130_fd_pr__nfet_01v8[ibs] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igidl] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igisl] @m.xs1.x2.msky130_fd_pr__nfet_01v8[isub] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igs] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igd] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igb] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igcs] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs1.x3.msky130_fd_pr__nfet_01v8[id] @m.xs1.x3.msky130_fd_pr__nfet_01v8[vds] @m.xs1.x3.msky130_fd_pr__nfet_01v8[ibd] @m.xs1.x3.msky130_fd_pr__nfet_01v8[ibs] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igidl] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igisl] @m.xs1.x3.msky130_fd_pr__nfet_01v8[isub] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igs] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igd] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igb] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igcs] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs1.x4.msky130_fd_pr__nfet_01v8[id] @m.xs1.x4.msky130_fd_pr__nfet_01v8[vds] @m.xs1.x4.msky130_fd_pr__nfet_01v8[ibd] @m.xs1.x4.msky130_fd_pr__nfet_01v8[ibs] @m.xs1.x4.msky130_fd_pr__nfet_01v8[igidl] @m.xs1.x4.msky130_fd_pr__nfet_01v8[igisl] @m.xs1.x4.msky130_fd_pr__nfet_01v8[isub] @m.xs1.x4.msky130_fd_pr__nfet_01v8[igs] @m.xs1.x4.msky130_fd_pr__nfet_01v8[igd] @m.xs1.x4.msky130_fd_pr__nfet_01v8[igb] @m.xs1.x4.msky130_fd_pr__nfet_01v8[igcs] @m.xs1.x4.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs1.x6.msky130_fd_pr__nfet_01v8[id] @m.xs1.x6.msky130_fd_pr__nfet_01v8[vds] @m.xs1.x6.msky130_fd_pr__nfet_01v8[ibd] @m.xs1.x6.msky130_fd_pr__nfet_01v8[ibs] @m.xs1.x6.msky130_fd_pr__nfet_01v8[igidl] @m.xs1.x6.msky130_fd_pr__nfet_01v8[igisl] @m.xs1.x6.msky130_fd_pr__nfet_01v8[isub] @m.xs1.x6.msky130_fd_pr__nfet_01v8[igs] @m.xs1.x6.msky130_fd_pr__nfet_01v8[igd] @m.xs1.x6.msky130_fd_pr__nfet_01v8[igb] @m.xs1.x6.msky130_fd_pr__nfet_01v8[igcs] @m.xs1.x6.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x7.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x8.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x9.msky130_fd_pr__pfet_01v8_hvt[igcd]
print i(v2_a)
print i(v2_kapwr)
print i(v2_vgnd)
print i(v2_vnb)
print i(v2_vpb)
print i(v2_vpwr)
print v(s2_y)
print @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x1.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs2.x2.msky130_fd_pr__nfet_01v8[id] @m.xs2.x2.msky130_fd_pr__nfet_01v8[vds] @m.xs2.x2.msky130_fd_pr__nfet_01v8[ibd] @m.xs2.x2.msky130_fd_pr__nfet_01v8[ibs] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igidl] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igisl] @m.xs2.x2.msky130_fd_pr__nfet_01v8[isub] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igs] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igd] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igb] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igcs] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs2.x3.msky130_fd_pr__nfet_01v8[id] @m.xs2.x3.msky130_fd_pr__nfet_01v8[vds] @m.xs2.x3.msky130_fd_pr__nfet_01v8[ibd] @m.xs2.x3.msky130_fd_pr__nfet_01v8[ibs] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igidl] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igisl] @m.xs2.x3.msky130_fd_pr__nfet_01v8[isub] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igs] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igd] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igb] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igcs] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs2.x4.msky130_fd_pr__nfet_01v8[id] @m.xs2.x4.msky130_fd_pr__nfet_01v8[vds] @m.xs2.x4.msky130_fd_pr__nfet_01v8[ibd] @m.xs2.x4.msky130_fd_pr__nfet_01v8[ibs] @m.xs2.x4.msky130_fd_pr__nfet_01v8[igidl] @m.xs2.x4.msky130_fd_pr__nfet_01v8[igisl] @m.xs2.x4.msky130_fd_pr__nfet_01v8[isub] @m.xs2.x4.msky130_fd_pr__nfet_01v8[igs] @m.xs2.x4.msky130_fd_pr__nfet_01v8[igd] @m.xs2.x4.msky130_fd_pr__nfet_01v8[igb] @m.xs2.x4.msky130_fd_pr__nfet_01v8[igcs] @m.xs2.x4.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs2.x6.msky130_fd_pr__nfet_01v8[id] @m.xs2.x6.msky130_fd_pr__nfet_01v8[vds] @m.xs2.x6.msky130_fd_pr__nfet_01v8[ibd] @m.xs2.x6.msky130_fd_pr__nfet_01v8[ibs] @m.xs2.x6.msky130_fd_pr__nfet_01v8[igidl] @m.xs2.x6.msky130_fd_pr__nfet_01v8[igisl] @m.xs2.x6.msky130_fd_pr__nfet_01v8[isub] @m.xs2.x6.msky130_fd_pr__nfet_01v8[igs] @m.xs2.x6.msky130_fd_pr__nfet_01v8[igd] @m.xs2.x6.msky130_fd_pr__nfet_01v8[igb] @m.xs2.x6.msky130_fd_pr__nfet_01v8[igcs] @m.xs2.x6.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x7.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x8.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x9.msky130_fd_pr__pfet_01v8_hvt[igcd]
.endc
.end
