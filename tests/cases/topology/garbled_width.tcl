# a width that is no number
cell     inv
pin      A input
pin      Y output
device   MN    nfet  Y     A    VGND   VNB   0.65u  out
device   MP    pfet  Y     A    VPWR   VPB   1.00  out
