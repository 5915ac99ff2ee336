# hcg_dlxtp: DICE latch, transparent while GATE is high, Q = D
cell     dlxtp
function "D"
pin      D input
pin      GATE input
pin      Q output
drive    out
#        name  type  drain gate source body  W(um) group
# DICE core: each node pulled up by the node before it, down by the node
# after it; the core nfets take the stacks' width, so that a node's stack and
# its core nfet share one diffusion
device   MP0   pfet  n0    n3   VPWR   VPB   0.64  core_p
device   MN0   nfet  n0    n1   VGND   VNB   0.84  core_n
device   MP1   pfet  n1    n0   VPWR   VPB   0.64  core_p
device   MN1   nfet  n1    n2   VGND   VNB   0.84  core_n
device   MP2   pfet  n2    n1   VPWR   VPB   0.64  core_p
device   MN2   nfet  n2    n3   VGND   VNB   0.84  core_n
device   MP3   pfet  n3    n2   VPWR   VPB   0.64  core_p
device   MN3   nfet  n3    n0   VGND   VNB   0.84  core_n
# pull-down write stacks: a clock nfet on GATE next to each node, a data nfet
# on da (n0, n2) or dc (n1, n3) below it; no internal net gates two clock nfets
device   MC0   nfet  n0    GATE w0     VNB   0.84  stack
device   MD0   nfet  w0    da   VGND   VNB   0.84  stack
device   MC1   nfet  n1    GATE w1     VNB   0.84  stack
device   MD1   nfet  w1    dc   VGND   VNB   0.84  stack
device   MC2   nfet  n2    GATE w2     VNB   0.84  stack
device   MD2   nfet  w2    da   VGND   VNB   0.84  stack
device   MC3   nfet  n3    GATE w3     VNB   0.84  stack
device   MD3   nfet  w3    dc   VGND   VNB   0.84  stack
# D input stage: da = !D, dc = !da; MNDC stands in the stacks' diffusion
device   MNDA  nfet  da    D    VGND   VNB   0.65  input
device   MPDA  pfet  da    D    VPWR   VPB   0.64  input
device   MNDC  nfet  dc    da   VGND   VNB   0.84  input
device   MPDC  pfet  dc    da   VPWR   VPB   0.84  input
# inverting guard gate on n0 and n2, then the output inverter, so Q = D
device   MNQ2  nfet  qb    n2   s1     VNB   0.65  guard
device   MNQ0  nfet  s1    n0   VGND   VNB   0.65  guard
device   MPQ2  pfet  qb    n2   t1     VPB   0.64  guard
device   MPQ0  pfet  t1    n0   VPWR   VPB   0.64  guard
device   MNO   nfet  Q     qb   VGND   VNB   0.65  out
device   MPO   pfet  Q     qb   VPWR   VPB   1.00  out
# The nfet row is one diffusion from VGND to dc: each node's strip (VGND,
# data nfet, middle node, clock nfet, node, core nfet, VGND) shares its VGND
# ends with the next. Each core pfet stands over the core nfet with the
# same gate (n3 over n1, n2 over n0). The guard gate and the output stand
# apart at the right, so n0 and n2 carry the longest wiring.
order    nfet  MD1 MC1 MN1 MN0 MC0 MD0 MD3 MC3 MN3 MN2 MC2 MD2 MNDC | MNQ2 MNQ0 MNDA | MNO
order    pfet  | | MP3 MP2 | | | MP1 MP0 | MPDC | MPQ2 MPQ0 MPDA | MPO
align    near  nfet
align    rail  pfet
# sensitive drain pairs: same-polarity nodes, and each node's nfet drain
# with its neighbour's pfet drain; a stack's middle node counts as part of
# its node's nfet drain
pair     n0:nfet n2:nfet
pair     n0:pfet n2:pfet
pair     n1:nfet n3:nfet
pair     n1:pfet n3:pfet
pair     n0:nfet n3:pfet
pair     n2:nfet n1:pfet
pair     n1:nfet n0:pfet
pair     n3:nfet n2:pfet
# a stack's middle node with the pairs of its node, where the pair study
# (ss, 1.60 V, 100 C, D equal to the stored value) flips the latch
pair     w0:nfet n3:pfet
pair     w2:nfet n1:pfet
pair     w1:nfet n0:pfet
pair     w3:nfet n2:pfet
pair     w0:nfet n2:nfet
pair     w2:nfet n0:nfet
pair     w1:nfet n3:nfet
pair     w3:nfet n1:nfet
label    n0 n1 n2 n3 w0 w1 w2 w3 da dc qb s1 t1
