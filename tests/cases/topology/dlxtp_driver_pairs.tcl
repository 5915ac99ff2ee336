# pair rows of a write driver's pfet drain with a node that its own write
# pfet writes, from the pair study of studies/latch/pairs (ss, 1.60 V,
# 100 C): each flips the latch below 100 fC, and the write pfet's source
# and drain stand one gate apart in any order
pair n1:pfet db:pfet
pair n3:pfet db:pfet
pair n0:pfet dt:pfet
pair n2:pfet dt:pfet
