# an nfet drain at the rail and a pfet drain against the gap in one column:
# with the nfet 1.550 um wide they stand 1.380 um apart
cell     pair
pin      A input
pin      Y output
pin      Z output
drive    out
device   MN    nfet  Y     A    VGND   VNB   1.550  out
device   MP    pfet  Z     A    VPWR   VPB   1.00   out
order    nfet  MN
order    pfet  MP
align    rail  MN
pair     Y:nfet Z:pfet
