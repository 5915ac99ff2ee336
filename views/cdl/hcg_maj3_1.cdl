* hcg_maj3_1, written by generator/hcg.tcl from generator/topology/maj3.tcl
* function: (A&B)|(B&C)|(C&A)
.SUBCKT hcg_maj3_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
MMN1 xb A n1 VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMN3 xb C n2 VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMP1 xb A p1 VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMP3 xb C p2 VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMN6 X xb VGND VNB sky130_fd_pr__nfet_01v8 W=0.650 L=0.15
MMP6 X xb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.000 L=0.15
.ENDS hcg_maj3_1
