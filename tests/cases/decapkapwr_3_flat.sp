* lpflow_decapkapwr_3 written flat at tt, each device terminal on a source of its own
.lib @model_file@ tt
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12
.temp 25
* the PMOS of the kit's netlist: drain and source on KAPWR, gate on VGND, body on VPB
vpd pd 0 dc 1.8
vpg pg 0 dc 0
vps ps 0 dc 1.8
vpb pb 0 dc 1.8
xp0 pd pg ps pb sky130_fd_pr__pfet_01v8_hvt w=0.87 l=0.59
* the NMOS: drain and source on VGND, gate on KAPWR, body on VNB
vnd nd 0 dc 0
vng ng 0 dc 1.8
vns ns 0 dc 0
vnb nb 0 dc 0
xn1 nd ng ns nb sky130_fd_pr__nfet_01v8 w=0.55 l=0.59
.control
set num_threads=1
set numdgt=12
op
print i(vpd) i(vpg) i(vps) i(vpb) i(vnd) i(vng) i(vns) i(vnb)
print @m.xp0.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp0.msky130_fd_pr__pfet_01v8_hvt[isub]
print @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[ibd] @m.xn1.msky130_fd_pr__nfet_01v8[ibs] @m.xn1.msky130_fd_pr__nfet_01v8[igidl] @m.xn1.msky130_fd_pr__nfet_01v8[igisl] @m.xn1.msky130_fd_pr__nfet_01v8[isub]
.endc
.end
