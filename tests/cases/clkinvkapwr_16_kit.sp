* lpflow_clkinvkapwr_16 from the kit's netlist, each pin on a source of its own, in state A
.lib @model_file@ @process@
.include @netlist@
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12
.temp @temp@
va a 0 dc @vdd@
vkapwr kapwr 0 dc @vdd@
vvgnd vgnd 0 dc 0
vvnb vnb 0 dc 0
vvpb vpb 0 dc @vdd@
vvpwr vpwr 0 dc @vdd@
x1 a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_16
.control
set num_threads=1
set numdgt=12
op
print i(vkapwr)
.endc
.end
