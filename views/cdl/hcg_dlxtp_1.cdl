* hcg_dlxtp_1, written by generator/hcg.tcl from generator/topology/dlxtp.tcl
* function: D
.SUBCKT hcg_dlxtp_1 D GATE Q VGND VNB VPB VPWR
*.PININFO D:I GATE:I Q:O VGND:I VNB:I VPB:I VPWR:I
MMP0 n0 n3 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.640 L=0.15
MMN0 n0 n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMP1 n1 n0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.640 L=0.15
MMN1 n1 n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.640 L=0.15
MMN2 n2 n3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.640 L=0.15
MMN3 n3 n0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMC0 n0 GATE w0 VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMD0 w0 da VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMC1 n1 GATE w1 VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMD1 w1 dc VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMC2 n2 GATE w2 VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMD2 w2 da VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMC3 n3 GATE w3 VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMD3 w3 dc VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMNDA da D VGND VNB sky130_fd_pr__nfet_01v8 W=0.650 L=0.15
MMPDA da D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.640 L=0.15
MMNDC dc da VGND VNB sky130_fd_pr__nfet_01v8 W=0.840 L=0.15
MMPDC dc da VPWR VPB sky130_fd_pr__pfet_01v8 W=0.840 L=0.15
MMNQ2 qb n2 s1 VNB sky130_fd_pr__nfet_01v8 W=0.650 L=0.15
MMNQ0 s1 n0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.650 L=0.15
MMPQ2 qb n2 t1 VPB sky130_fd_pr__pfet_01v8 W=0.640 L=0.15
MMPQ0 t1 n0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.640 L=0.15
MMNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 W=0.650 L=0.15
MMPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.000 L=0.15
.ENDS hcg_dlxtp_1
