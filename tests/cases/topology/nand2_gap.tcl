# two-input NAND with its devices against the gap, where only tracks 6 and 7
# can hold gate contacts and the neighbouring A and B contacts need two apart
cell     nand2_gap
function "!(A&B)"
pin      A input
pin      B input
pin      Y output
drive    all
#        name  type  drain gate source body  W(um) group
device   MNA   nfet  Y     A    m      VNB   1.20  all
device   MNB   nfet  m     B    VGND   VNB   1.20  all
device   MPA   pfet  Y     A    VPWR   VPB   1.00  all
device   MPB   pfet  Y     B    VPWR   VPB   1.00  all
order    nfet  MNA MNB
order    pfet  MPA MPB
