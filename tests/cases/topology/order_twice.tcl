# an order row that names MN1 twice
cell     inv2
pin      A input
pin      B input
pin      Y output
pin      Z output
drive    out
device   MN1   nfet  Y     A    VGND   VNB   0.65  out
device   MP1   pfet  Y     A    VPWR   VPB   1.00  out
device   MN2   nfet  Z     B    VGND   VNB   0.65  out
device   MP2   pfet  Z     B    VPWR   VPB   1.00  out
order    nfet  MN1 MN2 MN1
order    pfet  MP1 MP2
