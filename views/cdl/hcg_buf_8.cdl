* hcg_buf_8, written by generator/hcg.tcl from generator/topology/buf.tcl
* function: A
.SUBCKT hcg_buf_8 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MMN0 ab A VGND VNB sky130_fd_pr__nfet_01v8 W=2.080 L=0.15
MMP0 ab A VPWR VPB sky130_fd_pr__pfet_01v8 W=3.200 L=0.15
MMN1 X ab VGND VNB sky130_fd_pr__nfet_01v8 W=5.200 L=0.15
MMP1 X ab VPWR VPB sky130_fd_pr__pfet_01v8 W=8.000 L=0.15
.ENDS hcg_buf_8
