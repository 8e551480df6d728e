* one NMOS and one PMOS, each terminal on its own source, in five bias states
.lib @model_file@ tt
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12 numdgt=12
.temp 25
vnd nd 0 dc 0
vng ng 0 dc 0
vns ns 0 dc 0
vnb nb 0 dc 0
xn nd ng ns nb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vpd pd 0 dc 0
vpg pg 0 dc 0
vps ps 0 dc 0
vpb pb 0 dc 0
xp pd pg ps pb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
set num_threads=1
set numdgt=12
alter vnd dc=1.8
alter vng dc=0
alter vns dc=0
alter vnb dc=0
alter vpd dc=0
alter vpg dc=1.8
alter vps dc=1.8
alter vpb dc=1.8
op
echo "galeak state off_drain"
print i(vnd) i(vng) i(vns) i(vnb) i(vpd) i(vpg) i(vps) i(vpb)
print @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl] @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igb] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd]
alter vnd dc=0.1
alter vng dc=1.8
alter vns dc=0
alter vnb dc=0
alter vpd dc=1.7
alter vpg dc=0
alter vps dc=1.8
alter vpb dc=1.8
op
echo "galeak state on"
print i(vnd) i(vng) i(vns) i(vnb) i(vpd) i(vpg) i(vps) i(vpb)
print @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl] @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igb] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd]
alter vnd dc=0
alter vng dc=1.8
alter vns dc=0.1
alter vnb dc=0
alter vpd dc=1.8
alter vpg dc=0
alter vps dc=1.7
alter vpb dc=1.8
op
echo "galeak state on_reversed"
print i(vnd) i(vng) i(vns) i(vnb) i(vpd) i(vpg) i(vps) i(vpb)
print @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl] @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igb] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd]
alter vnd dc=0
alter vng dc=0
alter vns dc=0
alter vnb dc=0.5
alter vpd dc=1.8
alter vpg dc=1.8
alter vps dc=1.8
alter vpb dc=1.3
op
echo "galeak state junction_forward"
print i(vnd) i(vng) i(vns) i(vnb) i(vpd) i(vpg) i(vps) i(vpb)
print @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl] @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igb] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd]
alter vnd dc=0
alter vng dc=0
alter vns dc=1.8
alter vnb dc=0
alter vpd dc=1.8
alter vpg dc=1.8
alter vps dc=0
alter vpb dc=1.8
op
echo "galeak state off_source"
print i(vnd) i(vng) i(vns) i(vnb) i(vpd) i(vpg) i(vps) i(vpb)
print @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl] @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igb] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd]
.endc
.end
