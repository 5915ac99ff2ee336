# hcg_buf: X = A, two inverting stages with the output stage in the drive group
cell     buf
function "A"
pin      A input
pin      X output
drive    out
#        name  type  drain gate source body  W(um) group
device   MN0   nfet  ab    A    VGND   VNB   2.08  in
device   MP0   pfet  ab    A    VPWR   VPB   3.20  in
device   MN1   nfet  X     ab   VGND   VNB   0.65  out
device   MP1   pfet  X     ab   VPWR   VPB   1.00  out
order    nfet  MN0 MN1
order    pfet  MP0 MP1
# the input stage's fingers equal the output stage's at X8 (1.04 and
# 1.60 um), so that both share one diffusion run
