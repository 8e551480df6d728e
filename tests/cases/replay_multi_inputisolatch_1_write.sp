* galeak replay deck: sky130_fd_sc_hd__lpflow_inputisolatch_1, write transient of the held states
* written by the replay of commit c2933e1 with one instance per state. The test fills in the section's model lines and the paths of the kit's files.
* models: section tt of @model_file@
@models@
.include @netlist@

.options gmin=1e-18 abstol=1e-16 reltol=1e-6 numdgt=12 method=gear
.temp 25.000000000

* one instance per state, each with its own sources
v1_d s1_d 0 pwl(0 0 5e-9 0 5.1e-9 0 1e-8 0 1.01e-8 0)
v1_sleep_b s1_sleep_b 0 pwl(0 1.8 5e-9 1.8 5.1e-9 0 1e-8 0 1.01e-8 0)
v1_vgnd s1_vgnd 0 dc 0.0000000000
v1_vnb s1_vnb 0 dc 0.0000000000
v1_vpb s1_vpb 0 dc 1.8000000000
v1_vpwr s1_vpwr 0 dc 1.8000000000
xs1 s1_d s1_sleep_b s1_vgnd s1_vnb s1_vpb s1_vpwr s1_q sky130_fd_sc_hd__lpflow_inputisolatch_1
v2_d s2_d 0 pwl(0 1.8 5e-9 1.8 5.1e-9 1.8 1e-8 1.8 1.01e-8 0)
v2_sleep_b s2_sleep_b 0 pwl(0 1.8 5e-9 1.8 5.1e-9 0 1e-8 0 1.01e-8 0)
v2_vgnd s2_vgnd 0 dc 0.0000000000
v2_vnb s2_vnb 0 dc 0.0000000000
v2_vpb s2_vpb 0 dc 1.8000000000
v2_vpwr s2_vpwr 0 dc 1.8000000000
xs2 s2_d s2_sleep_b s2_vgnd s2_vnb s2_vpb s2_vpwr s2_q sky130_fd_sc_hd__lpflow_inputisolatch_1
v4_d s4_d 0 pwl(0 0 5e-9 0 5.1e-9 0 1e-8 0 1.01e-8 1.8)
v4_sleep_b s4_sleep_b 0 pwl(0 1.8 5e-9 1.8 5.1e-9 0 1e-8 0 1.01e-8 0)
v4_vgnd s4_vgnd 0 dc 0.0000000000
v4_vnb s4_vnb 0 dc 0.0000000000
v4_vpb s4_vpb 0 dc 1.8000000000
v4_vpwr s4_vpwr 0 dc 1.8000000000
xs4 s4_d s4_sleep_b s4_vgnd s4_vnb s4_vpb s4_vpwr s4_q sky130_fd_sc_hd__lpflow_inputisolatch_1
v5_d s5_d 0 pwl(0 1.8 5e-9 1.8 5.1e-9 1.8 1e-8 1.8 1.01e-8 1.8)
v5_sleep_b s5_sleep_b 0 pwl(0 1.8 5e-9 1.8 5.1e-9 0 1e-8 0 1.01e-8 0)
v5_vgnd s5_vgnd 0 dc 0.0000000000
v5_vnb s5_vnb 0 dc 0.0000000000
v5_vpb s5_vpb 0 dc 1.8000000000
v5_vpwr s5_vpwr 0 dc 1.8000000000
xs5 s5_d s5_sleep_b s5_vgnd s5_vnb s5_vpb s5_vpwr s5_q sky130_fd_sc_hd__lpflow_inputisolatch_1

* node values at the end of the write transient, held states only
* none

.control
set num_threads=1
set numdgt=12
tran 10p 1.5000000000000002e-8 1.4900000000000003e-8
set filetype=ascii
write write.raw
.endc
.end
