# hcg_maj3 with every device at its rail instead of near the gap
cell     maj3_rail
function "(A&B)|(B&C)|(C&A)"
pin      A input
pin      B input
pin      C input
pin      X output
drive    out
#        name  type  drain gate source body  W(um) group
device   MN1   nfet  xb    A    n1     VNB   0.42  core
device   MN2   nfet  n1    B    VGND   VNB   0.42  core
device   MN3   nfet  xb    C    n2     VNB   0.42  core
device   MN4   nfet  n2    A    VGND   VNB   0.42  core
device   MN5   nfet  n2    B    VGND   VNB   0.42  core
device   MP1   pfet  xb    A    p1     VPB   0.42  core
device   MP2   pfet  p1    B    VPWR   VPB   0.42  core
device   MP3   pfet  xb    C    p2     VPB   0.42  core
device   MP4   pfet  p2    A    VPWR   VPB   0.42  core
device   MP5   pfet  p2    B    VPWR   VPB   0.42  core
device   MN6   nfet  X     xb   VGND   VNB   0.65  out
device   MP6   pfet  X     xb   VPWR   VPB   1.00  out
# the majority runs n2 A VGND B n1 A xb C n2 B VGND, and the wider
# output inverter stands on diffusion of its own
order    nfet  MN4 MN2 MN1 MN3 MN5 | MN6
order    pfet  MP4 MP2 MP1 MP3 MP5 | MP6
align    rail  nfet pfet
