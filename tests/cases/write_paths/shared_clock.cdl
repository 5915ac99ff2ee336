* two clock nfets on one internal net gb, a single point of failure
.SUBCKT shared_clock D GATE VGND VNB VPB VPWR
MMC0 n0 gb w0 VNB sky130_fd_pr__nfet_01v8 W=0.640 L=0.15
MMD0 w0 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.640 L=0.15
MMC2 n2 gb w2 VNB sky130_fd_pr__nfet_01v8 W=0.640 L=0.15
MMD2 w2 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.640 L=0.15
.ENDS shared_clock
