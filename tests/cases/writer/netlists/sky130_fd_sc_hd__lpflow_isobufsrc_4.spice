* isobufsrc_4 reduced to its input stage and one output stack
.subckt sky130_fd_sc_hd__lpflow_isobufsrc_4 A SLEEP VGND VNB VPB VPWR X
X0 VPWR SLEEP a_27_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 a_27_297 a_419_21 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 VGND a_419_21 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X12 VGND A a_419_21 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X14 VPWR A a_419_21 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__lpflow_isobufsrc_4
