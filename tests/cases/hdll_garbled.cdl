* CDL subcircuits for the replay's converter, each with one fault but the first
.SUBCKT replay_good A SLEEP VGND VNB VPB VPWR X
*.PININFO A:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I X:O
MMP0 X A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN0 X SLEEP VGND VNB nfet_01v8 m=1 w = 0.65 l=0.15 mult=3
.ENDS replay_good
.SUBCKT replay_missing_node A VGND VNB X
MMN0 X A VGND nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS replay_missing_node
.SUBCKT replay_extra_node A VGND VNB X
MMN0 X A VGND VNB VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS replay_extra_node
.SUBCKT replay_node_after A VGND VNB X
MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 VNB
.ENDS replay_node_after
.SUBCKT replay_bad_width A VGND VNB X
MMN0 X A VGND VNB nfet_01v8 m=1 w=abc l=0.15 mult=1
.ENDS replay_bad_width
.SUBCKT replay_unit_width A VGND VNB X
MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65u l=0.15 mult=1
.ENDS replay_unit_width
.SUBCKT replay_unknown_parameter A VGND VNB X
MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 nf=2
.ENDS replay_unknown_parameter
.SUBCKT replay_twice A VGND VNB X
MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 w=0.42
.ENDS replay_twice
.SUBCKT replay_no_length A VGND VNB X
MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 mult=1
.ENDS replay_no_length
.SUBCKT replay_resistor A VGND VNB X
RR0 A X 1000
.ENDS replay_resistor
.SUBCKT replay_instance A VGND VNB X
XI0 A X VGND VNB sky130_fd_sc_hdll__inv_1
.ENDS replay_instance
.SUBCKT replay_model A VGND VNB X
MR0 A X VGND VNB res_generic_po w=0.35 l=1.0
.ENDS replay_model
.SUBCKT replay_unended A VGND VNB X
MMN0 X A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
