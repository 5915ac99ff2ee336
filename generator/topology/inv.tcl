# hcg_inv: Y = !A
cell     inv
function "!A"
pin      A input
pin      Y output
drive    out
#        name  type  drain gate source body  W(um) group
device   MN    nfet  Y     A    VGND   VNB   0.65  out
device   MP    pfet  Y     A    VPWR   VPB   1.00  out
order    nfet  MN
order    pfet  MP
