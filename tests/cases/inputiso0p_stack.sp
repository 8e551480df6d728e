* two-transistor stack of lpflow_inputiso0p_1, devices X7 and X3, as drawn and reordered
@models@
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12 numdgt=12
.temp @temp@

* drawn: X7 gated by A next to VGND, X3 gated by a_27_413# next to a_207_413#
x7_drawn middle_drawn a_drawn 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u
x3_drawn top_drawn b_drawn middle_drawn 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u
v_top_drawn top_drawn 0 dc @vdd@
v_a_drawn a_drawn 0 dc @a@
v_b_drawn b_drawn 0 dc @b@

* reordered: the two gate nets exchanged
x7_reordered middle_reordered b_reordered 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u
x3_reordered top_reordered a_reordered middle_reordered 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u
v_top_reordered top_reordered 0 dc @vdd@
v_a_reordered a_reordered 0 dc @a@
v_b_reordered b_reordered 0 dc @b@

.control
set num_threads=1
set numdgt=12
op
print i(v_top_drawn) i(v_a_drawn) i(v_b_drawn) i(v_top_reordered) i(v_a_reordered) i(v_b_reordered)
.endc
.end
