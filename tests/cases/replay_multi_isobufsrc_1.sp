* galeak replay deck: sky130_fd_sc_hd__lpflow_isobufsrc_1, one .op of every state
* written by the replay of commit c2933e1 with one instance per state. The test fills in the section's model lines and the paths of the kit's files.
* models: section tt of @model_file@
@models@
.include @netlist@

.options gmin=1e-18 abstol=1e-16 reltol=1e-6 numdgt=12 
.temp 25.000000000

* one instance per state, each with its own sources
v1_a s1_a 0 dc 0
v1_sleep s1_sleep 0 dc 0
v1_vgnd s1_vgnd 0 dc 0.0000000000
v1_vnb s1_vnb 0 dc 0.0000000000
v1_vpb s1_vpb 0 dc 1.8000000000
v1_vpwr s1_vpwr 0 dc 1.8000000000
xs1 s1_a s1_sleep s1_vgnd s1_vnb s1_vpb s1_vpwr s1_x sky130_fd_sc_hd__lpflow_isobufsrc_1
v2_a s2_a 0 dc 0
v2_sleep s2_sleep 0 dc 1.8
v2_vgnd s2_vgnd 0 dc 0.0000000000
v2_vnb s2_vnb 0 dc 0.0000000000
v2_vpb s2_vpb 0 dc 1.8000000000
v2_vpwr s2_vpwr 0 dc 1.8000000000
xs2 s2_a s2_sleep s2_vgnd s2_vnb s2_vpb s2_vpwr s2_x sky130_fd_sc_hd__lpflow_isobufsrc_1
v3_a s3_a 0 dc 1.8
v3_sleep s3_sleep 0 dc 0
v3_vgnd s3_vgnd 0 dc 0.0000000000
v3_vnb s3_vnb 0 dc 0.0000000000
v3_vpb s3_vpb 0 dc 1.8000000000
v3_vpwr s3_vpwr 0 dc 1.8000000000
xs3 s3_a s3_sleep s3_vgnd s3_vnb s3_vpb s3_vpwr s3_x sky130_fd_sc_hd__lpflow_isobufsrc_1
v4_a s4_a 0 dc 1.8
v4_sleep s4_sleep 0 dc 1.8
v4_vgnd s4_vgnd 0 dc 0.0000000000
v4_vnb s4_vnb 0 dc 0.0000000000
v4_vpb s4_vpb 0 dc 1.8000000000
v4_vpwr s4_vpwr 0 dc 1.8000000000
xs4 s4_a s4_sleep s4_vgnd s4_vnb s4_vpb s4_vpwr s4_x sky130_fd_sc_hd__lpflow_isobufsrc_1

* node values at the end of the write transient, held states only
* none

.control
set num_threads=1
set numdgt=12
op
print i(v1_a)
print i(v1_sleep)
print i(v1_vgnd)
print i(v1_vnb)
print i(v1_vpb)
print i(v1_vpwr)
print v(s1_x)
print @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x0.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs1.x1.msky130_fd_pr__nfet_01v8[id] @m.xs1.x1.msky130_fd_pr__nfet_01v8[vds] @m.xs1.x1.msky130_fd_pr__nfet_01v8[ibd] @m.xs1.x1.msky130_fd_pr__nfet_01v8[ibs] @m.xs1.x1.msky130_fd_pr__nfet_01v8[igidl] @m.xs1.x1.msky130_fd_pr__nfet_01v8[igisl] @m.xs1.x1.msky130_fd_pr__nfet_01v8[isub] @m.xs1.x1.msky130_fd_pr__nfet_01v8[igs] @m.xs1.x1.msky130_fd_pr__nfet_01v8[igd] @m.xs1.x1.msky130_fd_pr__nfet_01v8[igb] @m.xs1.x1.msky130_fd_pr__nfet_01v8[igcs] @m.xs1.x1.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs1.x2.msky130_fd_pr__nfet_01v8[id] @m.xs1.x2.msky130_fd_pr__nfet_01v8[vds] @m.xs1.x2.msky130_fd_pr__nfet_01v8[ibd] @m.xs1.x2.msky130_fd_pr__nfet_01v8[ibs] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igidl] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igisl] @m.xs1.x2.msky130_fd_pr__nfet_01v8[isub] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igs] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igd] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igb] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igcs] @m.xs1.x2.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs1.x3.msky130_fd_pr__nfet_01v8[id] @m.xs1.x3.msky130_fd_pr__nfet_01v8[vds] @m.xs1.x3.msky130_fd_pr__nfet_01v8[ibd] @m.xs1.x3.msky130_fd_pr__nfet_01v8[ibs] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igidl] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igisl] @m.xs1.x3.msky130_fd_pr__nfet_01v8[isub] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igs] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igd] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igb] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igcs] @m.xs1.x3.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs1.x5.msky130_fd_pr__pfet_01v8_hvt[igcd]
print i(v2_a)
print i(v2_sleep)
print i(v2_vgnd)
print i(v2_vnb)
print i(v2_vpb)
print i(v2_vpwr)
print v(s2_x)
print @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x0.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs2.x1.msky130_fd_pr__nfet_01v8[id] @m.xs2.x1.msky130_fd_pr__nfet_01v8[vds] @m.xs2.x1.msky130_fd_pr__nfet_01v8[ibd] @m.xs2.x1.msky130_fd_pr__nfet_01v8[ibs] @m.xs2.x1.msky130_fd_pr__nfet_01v8[igidl] @m.xs2.x1.msky130_fd_pr__nfet_01v8[igisl] @m.xs2.x1.msky130_fd_pr__nfet_01v8[isub] @m.xs2.x1.msky130_fd_pr__nfet_01v8[igs] @m.xs2.x1.msky130_fd_pr__nfet_01v8[igd] @m.xs2.x1.msky130_fd_pr__nfet_01v8[igb] @m.xs2.x1.msky130_fd_pr__nfet_01v8[igcs] @m.xs2.x1.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs2.x2.msky130_fd_pr__nfet_01v8[id] @m.xs2.x2.msky130_fd_pr__nfet_01v8[vds] @m.xs2.x2.msky130_fd_pr__nfet_01v8[ibd] @m.xs2.x2.msky130_fd_pr__nfet_01v8[ibs] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igidl] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igisl] @m.xs2.x2.msky130_fd_pr__nfet_01v8[isub] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igs] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igd] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igb] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igcs] @m.xs2.x2.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs2.x3.msky130_fd_pr__nfet_01v8[id] @m.xs2.x3.msky130_fd_pr__nfet_01v8[vds] @m.xs2.x3.msky130_fd_pr__nfet_01v8[ibd] @m.xs2.x3.msky130_fd_pr__nfet_01v8[ibs] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igidl] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igisl] @m.xs2.x3.msky130_fd_pr__nfet_01v8[isub] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igs] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igd] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igb] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igcs] @m.xs2.x3.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x4.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs2.x5.msky130_fd_pr__pfet_01v8_hvt[igcd]
print i(v3_a)
print i(v3_sleep)
print i(v3_vgnd)
print i(v3_vnb)
print i(v3_vpb)
print i(v3_vpwr)
print v(s3_x)
print @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs3.x0.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs3.x1.msky130_fd_pr__nfet_01v8[id] @m.xs3.x1.msky130_fd_pr__nfet_01v8[vds] @m.xs3.x1.msky130_fd_pr__nfet_01v8[ibd] @m.xs3.x1.msky130_fd_pr__nfet_01v8[ibs] @m.xs3.x1.msky130_fd_pr__nfet_01v8[igidl] @m.xs3.x1.msky130_fd_pr__nfet_01v8[igisl] @m.xs3.x1.msky130_fd_pr__nfet_01v8[isub] @m.xs3.x1.msky130_fd_pr__nfet_01v8[igs] @m.xs3.x1.msky130_fd_pr__nfet_01v8[igd] @m.xs3.x1.msky130_fd_pr__nfet_01v8[igb] @m.xs3.x1.msky130_fd_pr__nfet_01v8[igcs] @m.xs3.x1.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs3.x2.msky130_fd_pr__nfet_01v8[id] @m.xs3.x2.msky130_fd_pr__nfet_01v8[vds] @m.xs3.x2.msky130_fd_pr__nfet_01v8[ibd] @m.xs3.x2.msky130_fd_pr__nfet_01v8[ibs] @m.xs3.x2.msky130_fd_pr__nfet_01v8[igidl] @m.xs3.x2.msky130_fd_pr__nfet_01v8[igisl] @m.xs3.x2.msky130_fd_pr__nfet_01v8[isub] @m.xs3.x2.msky130_fd_pr__nfet_01v8[igs] @m.xs3.x2.msky130_fd_pr__nfet_01v8[igd] @m.xs3.x2.msky130_fd_pr__nfet_01v8[igb] @m.xs3.x2.msky130_fd_pr__nfet_01v8[igcs] @m.xs3.x2.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs3.x3.msky130_fd_pr__nfet_01v8[id] @m.xs3.x3.msky130_fd_pr__nfet_01v8[vds] @m.xs3.x3.msky130_fd_pr__nfet_01v8[ibd] @m.xs3.x3.msky130_fd_pr__nfet_01v8[ibs] @m.xs3.x3.msky130_fd_pr__nfet_01v8[igidl] @m.xs3.x3.msky130_fd_pr__nfet_01v8[igisl] @m.xs3.x3.msky130_fd_pr__nfet_01v8[isub] @m.xs3.x3.msky130_fd_pr__nfet_01v8[igs] @m.xs3.x3.msky130_fd_pr__nfet_01v8[igd] @m.xs3.x3.msky130_fd_pr__nfet_01v8[igb] @m.xs3.x3.msky130_fd_pr__nfet_01v8[igcs] @m.xs3.x3.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs3.x4.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs3.x5.msky130_fd_pr__pfet_01v8_hvt[igcd]
print i(v4_a)
print i(v4_sleep)
print i(v4_vgnd)
print i(v4_vnb)
print i(v4_vpb)
print i(v4_vpwr)
print v(s4_x)
print @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs4.x0.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs4.x1.msky130_fd_pr__nfet_01v8[id] @m.xs4.x1.msky130_fd_pr__nfet_01v8[vds] @m.xs4.x1.msky130_fd_pr__nfet_01v8[ibd] @m.xs4.x1.msky130_fd_pr__nfet_01v8[ibs] @m.xs4.x1.msky130_fd_pr__nfet_01v8[igidl] @m.xs4.x1.msky130_fd_pr__nfet_01v8[igisl] @m.xs4.x1.msky130_fd_pr__nfet_01v8[isub] @m.xs4.x1.msky130_fd_pr__nfet_01v8[igs] @m.xs4.x1.msky130_fd_pr__nfet_01v8[igd] @m.xs4.x1.msky130_fd_pr__nfet_01v8[igb] @m.xs4.x1.msky130_fd_pr__nfet_01v8[igcs] @m.xs4.x1.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs4.x2.msky130_fd_pr__nfet_01v8[id] @m.xs4.x2.msky130_fd_pr__nfet_01v8[vds] @m.xs4.x2.msky130_fd_pr__nfet_01v8[ibd] @m.xs4.x2.msky130_fd_pr__nfet_01v8[ibs] @m.xs4.x2.msky130_fd_pr__nfet_01v8[igidl] @m.xs4.x2.msky130_fd_pr__nfet_01v8[igisl] @m.xs4.x2.msky130_fd_pr__nfet_01v8[isub] @m.xs4.x2.msky130_fd_pr__nfet_01v8[igs] @m.xs4.x2.msky130_fd_pr__nfet_01v8[igd] @m.xs4.x2.msky130_fd_pr__nfet_01v8[igb] @m.xs4.x2.msky130_fd_pr__nfet_01v8[igcs] @m.xs4.x2.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs4.x3.msky130_fd_pr__nfet_01v8[id] @m.xs4.x3.msky130_fd_pr__nfet_01v8[vds] @m.xs4.x3.msky130_fd_pr__nfet_01v8[ibd] @m.xs4.x3.msky130_fd_pr__nfet_01v8[ibs] @m.xs4.x3.msky130_fd_pr__nfet_01v8[igidl] @m.xs4.x3.msky130_fd_pr__nfet_01v8[igisl] @m.xs4.x3.msky130_fd_pr__nfet_01v8[isub] @m.xs4.x3.msky130_fd_pr__nfet_01v8[igs] @m.xs4.x3.msky130_fd_pr__nfet_01v8[igd] @m.xs4.x3.msky130_fd_pr__nfet_01v8[igb] @m.xs4.x3.msky130_fd_pr__nfet_01v8[igcs] @m.xs4.x3.msky130_fd_pr__nfet_01v8[igcd]
print @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs4.x4.msky130_fd_pr__pfet_01v8_hvt[igcd]
print @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xs4.x5.msky130_fd_pr__pfet_01v8_hvt[igcd]
.endc
.end
