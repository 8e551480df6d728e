* lpflow_isobufsrc_1 written flat twice, from its layout and from the kit's netlist, in state A&SLEEP
@models@
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12
.temp @temp@
* the layout's six devices with the junction areas and perimeters that
* magic extracts
vlvpwr lvpwr 0 dc @vdd@
vlvpb lvpb 0 dc @vdd@
vlvgnd lvgnd 0 dc 0
vlvnb lvnb 0 dc 0
vla la 0 dc @vdd@
vlsleep lsleep 0 dc @vdd@
xl0 lx la_74_47 la_265_297 lvpb sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15
xl1 lvpwr la la_74_47 lvpb sky130_fd_pr__pfet_01v8_hvt ad=0.1573 pd=1.39 as=0.1092 ps=1.36 w=0.42 l=0.15
xl2 la_265_297 lsleep lvpwr lvpb sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.1573 ps=1.39 w=1 l=0.15
xl3 lx lsleep lvgnd lvnb sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.10025 ps=0.985 w=0.65 l=0.15
xl4 lvgnd la la_74_47 lvnb sky130_fd_pr__nfet_01v8 ad=0.10025 pd=0.985 as=0.1092 ps=1.36 w=0.42 l=0.15
xl5 lvgnd la_74_47 lx lvnb sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
* the kit's six devices, w and l only
vkvpwr kvpwr 0 dc @vdd@
vkvpb kvpb 0 dc @vdd@
vkvgnd kvgnd 0 dc 0
vkvnb kvnb 0 dc 0
vka ka 0 dc @vdd@
vksleep ksleep 0 dc @vdd@
xk0 ka_74_47 ka kvpwr kvpb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xk1 kx ka_74_47 kvgnd kvnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xk2 kvgnd ksleep kx kvnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xk3 ka_74_47 ka kvgnd kvnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk4 kvpwr ksleep ka_265_297 kvpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xk5 ka_265_297 ka_74_47 kx kvpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
set num_threads=1
set numdgt=12
op
print i(vlvpwr) i(vlvpb) i(vkvpwr) i(vkvpb) v(lx) v(kx)
.endc
.end
