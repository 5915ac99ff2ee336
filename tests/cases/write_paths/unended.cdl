* no .ENDS
.SUBCKT unended D GATE VGND VNB VPB VPWR
MMC0 n0 GATE w0 VNB sky130_fd_pr__nfet_01v8 W=0.640 L=0.15
