* lpflow_lsbuf_lh_isowell_tap_1 written flat, with its own sources, at ss_n40C_1v28 in state A
@models@
.options gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-12
.temp -40
vlowlvpwr lowlvpwr 0 dc 1.28
vvpwr vpwr 0 dc 1.28
vvpb vpb 0 dc 1.28
vvgnd vgnd 0 dc 0
* A high is the level of its own supply, LOWLVPWR
va a 0 dc 1.28
* the sixteen devices of the kit's netlist under their own names. The input
* PMOS x5 sits in its own well on LOWLVPWR, and the cell has no VNB, so the
* NMOS bodies are on VGND.
x0 vpwr a_1028_32# x vpb sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
x1 a_714_58# a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x2 a_714_58# a_620_911# vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
x3 a_620_911# a_505_297# vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x4 a_620_911# a_505_297# vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x5 lowlvpwr a a_505_297# lowlvpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
x6 vpwr a_620_911# a_1028_32# vpb sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
x7 vgnd a_505_297# a_620_911# vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x8 vgnd a_505_297# a_620_911# vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x9 vgnd a a_714_58# vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x10 a_714_58# a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x11 vgnd a_620_911# a_1028_32# vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x12 a_620_911# a_714_58# vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
x13 vgnd a_1028_32# x vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x14 vgnd a a_505_297# vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x15 vgnd a a_714_58# vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.control
set num_threads=1
set numdgt=12
op
print i(vlowlvpwr) i(vvpwr) i(vvpb) i(vvgnd) i(va) v(x)
.endc
.end
