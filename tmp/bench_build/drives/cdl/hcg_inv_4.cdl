* hcg_inv_4, written by generator/hcg.tcl from generator/topology/inv.tcl
* function: !A
.SUBCKT hcg_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.600 L=0.15
MMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=4.005 L=0.15
.ENDS hcg_inv_4
