* lpflow_clkinvkapwr_16 at ss_n40C_1v44 in state !A, every body on its pin's one source
@models@
.include @netlist@
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12 numdgt=12
.temp -40
v_a_0 a_0 0 dc 0
v_kapwr_0 kapwr_0 0 dc 1.44
v_vgnd_0 vgnd_0 0 dc 0
v_vnb_0 vnb_0 0 dc 0
v_vpb_0 vpb_0 0 dc 1.44
v_vpwr_0 vpwr_0 0 dc 1.44
x0 a_0 kapwr_0 vgnd_0 vnb_0 vpb_0 vpwr_0 y_0 sky130_fd_sc_hd__lpflow_clkinvkapwr_16
.control
set num_threads=1
set numdgt=12
op
echo "galeak state 0 0 !A"
print i(v_a_0) i(v_kapwr_0) i(v_vgnd_0) i(v_vnb_0) i(v_vpb_0) i(v_vpwr_0) v(y_0)
.endc
.end
