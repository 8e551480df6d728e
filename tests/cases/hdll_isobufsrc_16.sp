* sky130_fd_sc_hdll__isobufsrc_16 leakage at ff_100C_1v95, devices typed from the kit's CDL
* The model lines are those of section ff of sky130A/libs.tech/combined/sky130.lib.spice.
* Their include paths are relative to that folder, and the conversion test makes them
* absolute in the copy of this deck that it runs.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include continuous/parameters_fet_ff.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include continuous/models_diodes.spice
.include continuous/models_resistors.spice
.include continuous/models_capacitors.spice
.include corners/ff.spice
.include corners/ff/specialized_cells.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice

.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12 numdgt=12
.temp 100

* supplies, and the inputs that each state sets below
vvpwr vpwr 0 dc 1.95
vvpb vpb 0 dc 1.95
vvgnd vgnd 0 dc 0
vvnb vnb 0 dc 0
va a 0 dc 0
vsleep sleep 0 dc 0

* the six M cards of subcircuit sky130_fd_sc_hdll__isobufsrc_16
xmp0 vpwr ab sndpa vpb sky130_fd_pr__pfet_01v8_hvt m=16 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
xmp1 sndpa sleep x vpb sky130_fd_pr__pfet_01v8_hvt m=16 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
xmip1 ab a vpwr vpb sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
xmn0 x sleep vgnd vnb sky130_fd_pr__nfet_01v8 m=16 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
xmn1 x ab vgnd vnb sky130_fd_pr__nfet_01v8 m=16 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
xmin1 ab a vgnd vnb sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28

.control
set num_threads=1
set numdgt=12
alter va dc=0
alter vsleep dc=0
op
echo "state !A&!SLEEP"
print i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter va dc=0
alter vsleep dc=1.95
op
echo "state !A&SLEEP"
print i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter va dc=1.95
alter vsleep dc=0
op
echo "state A&!SLEEP"
print i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
alter va dc=1.95
alter vsleep dc=1.95
op
echo "state A&SLEEP"
print i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)
.endc
.end
