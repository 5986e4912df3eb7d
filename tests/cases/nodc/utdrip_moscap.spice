* utdrip_moscap: a MOS capacitor cell written for the tests, with no input and no free node
.subckt utdrip_moscap KAPWR VGND VNB VPB VPWR
X0 KAPWR VGND KAPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.4 as=0.3 ps=2.4 w=1 l=1
X1 VGND KAPWR VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.55 l=1
.ends utdrip_moscap
