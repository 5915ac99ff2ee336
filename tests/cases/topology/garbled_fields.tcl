# a device row with its body missing
cell     inv
pin      A input
pin      Y output
device   MN    nfet  Y     A    VGND   0.65  out
device   MP    pfet  Y     A    VPWR   VPB   1.00  out
