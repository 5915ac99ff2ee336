# a row with a keyword the generator does not know
cell     inv
pin      A input
pin      Y output
transistor MN nfet Y A VGND VNB 0.65 out
