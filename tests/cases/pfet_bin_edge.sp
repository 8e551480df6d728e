* one off pfet_01v8_hvt of L = 0.15 um at the width @width@ um, on or beside a bin edge of the kit's models
.lib @model_file@ @process@
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12
.temp @temp@
vd d 0 dc 0
vg g 0 dc @vdd@
vs s 0 dc @vdd@
vb b 0 dc @vdd@
xp d g s b sky130_fd_pr__pfet_01v8_hvt w=@width@ l=0.15
.control
set num_threads=1
set numdgt=12
op
print i(vd)
.endc
.end
