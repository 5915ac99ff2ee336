* a latch netlist cut off before its .ends
.subckt hcg_dlxtp_1 D GATE Q VGND VNB VPB VPWR
X0 n1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 n3 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 n0 n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
