* hcg_dlxtp_1, written by generator/hcg.tcl from generator/topology/dlxtp.tcl
* function: D
.SUBCKT hcg_dlxtp_1 D GATE Q VGND VNB VPB VPWR
*.PININFO D:I GATE:I Q:O VGND:I VNB:I VPB:I VPWR:I
MMP0 n0 n3 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMN0 n0 n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMP1 n1 n0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMN1 n1 n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMN2 n2 n3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMN3 n3 n0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMNW0 n0 GATE dt VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPW0 n0 g0 dt VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNW1 n1 GATE db VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPW1 n1 g1 db VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNW2 n2 GATE dt VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPW2 n2 g2 dt VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNW3 n3 GATE db VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPW3 n3 g3 db VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNG0 g0 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPG0 g0 GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNG1 g1 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPG1 g1 GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNG2 g2 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPG2 g2 GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNG3 g3 GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPG3 g3 GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNDA da D VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPDA da D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNDT dt da VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPDT dt da VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNDC dc da VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPDC dc da VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNDB db dc VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPDB db dc VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNQ2 qb n2 s1 VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMNQ0 s1 n0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.420 L=0.15
MMPQ2 qb n2 t1 VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMPQ0 t1 n0 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.420 L=0.15
MMNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 W=0.650 L=0.15
MMPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.000 L=0.15
.ENDS hcg_dlxtp_1
