# inverter with nfet 0.36 um and pfet 1.00 um
cell     inv
function "!A"
pin      A input
pin      Y output
drive    out
device   MN    nfet  Y     A    VGND   VNB   0.36  out
device   MP    pfet  Y     A    VPWR   VPB   1.00  out
