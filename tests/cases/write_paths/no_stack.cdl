* a ring inverter pair with no write path
.SUBCKT no_stack GATE VGND VNB VPB VPWR
MMN0 n0 n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMP0 n0 n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
.ENDS no_stack
