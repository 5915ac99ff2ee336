# inverter with nfet 0.45 um and pfet 1.95 um
cell     inv
function "!A"
pin      A input
pin      Y output
drive    out
device   MN    nfet  Y     A    VGND   VNB   0.45  out
device   MP    pfet  Y     A    VPWR   VPB   1.95  out
