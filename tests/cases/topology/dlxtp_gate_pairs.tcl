# pair rows of the latch's GATE inverter outputs, from the pair study of
# studies/latch/pairs (ss, 1.60 V, 100 C): each pair flips the latch below 100 fC
pair n0:nfet g3:nfet
pair n2:nfet g1:nfet
pair n1:pfet g2:nfet
pair n3:pfet g0:nfet
pair n0:nfet g2:nfet
pair n2:nfet g0:nfet
pair g0:nfet g3:nfet
pair g1:nfet g2:nfet
pair n1:pfet g3:nfet
pair n3:pfet g1:nfet
pair n1:nfet g0:nfet
pair n3:nfet g2:nfet
pair n0:pfet g1:nfet
pair n2:pfet g3:nfet
pair n1:nfet g3:nfet
pair n3:nfet g1:nfet
pair g0:nfet g1:nfet
pair g2:nfet g3:nfet
pair n0:pfet g2:nfet
pair n2:pfet g0:nfet
