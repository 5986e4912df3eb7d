* clkinvkapwr_2 reduced to one device per polarity
.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
.ends sky130_fd_sc_hd__lpflow_clkinvkapwr_2
