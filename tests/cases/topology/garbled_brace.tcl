# a row with an open brace
cell     inv
pin      A input
pin      Y output
device   MN    nfet  Y     {A    VGND   VNB   0.65  out
device   MP    pfet  Y     A    VPWR   VPB   1.00  out
