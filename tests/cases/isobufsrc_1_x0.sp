* lpflow_isobufsrc_1 device X0 alone, at its terminal voltages in state A&SLEEP
.lib @model_file@ tt
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12 numdgt=12
.temp 25
vd d 0 dc @drain@
vg g 0 dc 1.8
vs s 0 dc 1.8
vb b 0 dc 1.8
x0 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.control
set num_threads=1
set numdgt=12
op
print i(vd) i(vg) i(vs) i(vb)
print @m.x0.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.x0.msky130_fd_pr__pfet_01v8_hvt[vds]
.endc
.end
