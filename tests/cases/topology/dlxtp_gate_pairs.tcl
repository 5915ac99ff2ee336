# pair rows of the latch's GATE inverter outputs that the table's order
# places closer than node_separation, from the pair study of
# studies/latch/pairs (ss, 1.60 V, 100 C): each flips the latch below 100 fC
pair n0:nfet g2:nfet
pair n1:nfet g3:nfet
pair g2:nfet g3:nfet
