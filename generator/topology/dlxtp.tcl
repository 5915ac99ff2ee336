# hcg_dlxtp: DICE latch, transparent while GATE is high, Q = D
cell     dlxtp
function "D"
pin      D input
pin      GATE input
pin      Q output
drive    out
#        name  type  drain gate source body  W(um) group
# DICE core: each node pulled up by the node before it, down by the node after it
device   MP0   pfet  n0    n3   VPWR   VPB   0.42  core
device   MN0   nfet  n0    n1   VGND   VNB   0.42  core
device   MP1   pfet  n1    n0   VPWR   VPB   0.42  core
device   MN1   nfet  n1    n2   VGND   VNB   0.42  core
device   MP2   pfet  n2    n1   VPWR   VPB   0.42  core
device   MN2   nfet  n2    n3   VGND   VNB   0.42  core
device   MP3   pfet  n3    n2   VPWR   VPB   0.42  core
device   MN3   nfet  n3    n0   VGND   VNB   0.42  core
# write transmission gates: dt into n0 and n2, db into n1 and n3
device   MNW0  nfet  n0    GATE dt     VNB   0.42  write
device   MPW0  pfet  n0    g0   dt     VPB   0.42  write
device   MNW1  nfet  n1    GATE db     VNB   0.42  write
device   MPW1  pfet  n1    g1   db     VPB   0.42  write
device   MNW2  nfet  n2    GATE dt     VNB   0.42  write
device   MPW2  pfet  n2    g2   dt     VPB   0.42  write
device   MNW3  nfet  n3    GATE db     VNB   0.42  write
device   MPW3  pfet  n3    g3   db     VPB   0.42  write
# one GATE inverter for each write gate
device   MNG0  nfet  g0    GATE VGND   VNB   0.42  control
device   MPG0  pfet  g0    GATE VPWR   VPB   0.42  control
device   MNG1  nfet  g1    GATE VGND   VNB   0.42  control
device   MPG1  pfet  g1    GATE VPWR   VPB   0.42  control
device   MNG2  nfet  g2    GATE VGND   VNB   0.42  control
device   MPG2  pfet  g2    GATE VPWR   VPB   0.42  control
device   MNG3  nfet  g3    GATE VGND   VNB   0.42  control
device   MPG3  pfet  g3    GATE VPWR   VPB   0.42  control
# D input stage: D drives one inverter (da); da drives dt, which writes
# n0 and n2, and dc, which no write gate loads; dc drives db, which writes
# n1 and n3
device   MNDA  nfet  da    D    VGND   VNB   0.42  control
device   MPDA  pfet  da    D    VPWR   VPB   0.42  control
device   MNDT  nfet  dt    da   VGND   VNB   0.42  control
device   MPDT  pfet  dt    da   VPWR   VPB   0.42  control
device   MNDC  nfet  dc    da   VGND   VNB   0.42  control
device   MPDC  pfet  dc    da   VPWR   VPB   0.42  control
device   MNDB  nfet  db    dc   VGND   VNB   0.42  control
device   MPDB  pfet  db    dc   VPWR   VPB   0.42  control
# inverting guard gate on n0 and n2, then the output inverter, so Q = D
device   MNQ2  nfet  qb    n2   s1     VNB   0.42  guard
device   MNQ0  nfet  s1    n0   VGND   VNB   0.42  guard
device   MPQ2  pfet  qb    n2   t1     VPB   0.42  guard
device   MPQ0  pfet  t1    n0   VPWR   VPB   0.42  guard
device   MNO   nfet  Q     qb   VGND   VNB   0.65  out
device   MPO   pfet  Q     qb   VPWR   VPB   1.00  out
# Each pfet of the core, the inverters and the guard stands over the nfet
# with the same gate, so the pfet row repeats the nfet row with the nodes
# two places on (n2 over n0, n3 over n1). Only the four write gate columns
# are cut in the gap. The empty site after the first run leaves the router
# room for dc and n3, which do not route in 31 sites.
order    nfet  MNG1 MNDA | | MNW3 MN3 MN2 MNW2 MNDT MNDC | MNDB MNW1 MN1 MNG3 | MNG2 MN0 MNW0 | MNG0 MNQ0 MNQ2 | MNO
order    pfet  MPG1 MPDA | | MPW1 MP1 MP0 MPW0 MPDT MPDC | MPDB MPW3 MP3 MPG3 | MPG2 MP2 MPW2 | MPG0 MPQ0 MPQ2 | MPO
align    rail  nfet pfet
# sensitive drain pairs: same-polarity nodes, and each node's nfet drain
# with its neighbour's pfet drain
pair     n0:nfet n2:nfet
pair     n0:pfet n2:pfet
pair     n1:nfet n3:nfet
pair     n1:pfet n3:pfet
pair     n0:nfet n3:pfet
pair     n2:nfet n1:pfet
pair     n1:nfet n0:pfet
pair     n3:nfet n2:pfet
# pairs with a GATE inverter's output gi, whose strike opens its write
# gate's pfet, and with a driver's pfet drain pushed above VPWR, from the
# pair study at ss, 1.60 V, 100 C; the pairs that this order cannot keep
# apart are in tests/cases/topology
pair     n0:nfet g3:nfet
pair     n2:nfet g1:nfet
pair     n1:pfet g2:nfet
pair     n3:pfet g0:nfet
pair     n2:nfet g0:nfet
pair     g0:nfet g3:nfet
pair     g1:nfet g2:nfet
pair     n1:pfet g3:nfet
pair     n3:pfet g1:nfet
pair     n1:nfet g0:nfet
pair     n3:nfet g2:nfet
pair     n0:pfet g1:nfet
pair     n2:pfet g3:nfet
pair     n3:nfet g1:nfet
pair     g0:nfet g1:nfet
pair     n0:pfet g2:nfet
pair     n2:pfet g0:nfet
pair     n0:nfet db:pfet
pair     n2:nfet db:pfet
pair     g0:nfet db:pfet
pair     g2:nfet db:pfet
pair     n1:nfet dt:pfet
pair     n3:nfet dt:pfet
label    n0 n1 n2 n3 g0 g1 g2 g3 da dc dt db
