# a buffer whose output stage has two fingers at the finger limits of both
# devices (1.60 and 1.70 um), driven from an inner net
cell     limits
function "A"
pin      A input
pin      X output
drive    out
device   MN0   nfet  ab    A    VGND   VNB   0.42  in
device   MP0   pfet  ab    A    VPWR   VPB   0.42  in
device   MN1   nfet  X     ab   VGND   VNB   3.20  out
device   MP1   pfet  X     ab   VPWR   VPB   3.40  out
order    nfet  MN0 MN1
order    pfet  MP0 MP1
