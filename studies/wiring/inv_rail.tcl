# hcg_inv with both devices at their rails instead of against the gap
cell     inv_rail
function "!A"
pin      A input
pin      Y output
drive    out
device   MN    nfet  Y     A    VGND   VNB   0.65  out
device   MP    pfet  Y     A    VPWR   VPB   1.00  out
order    nfet  MN
order    pfet  MP
align    rail  nfet pfet
