* an RC step for the energy window's test: VPWR recharges node y through 1 kOhm
VPWR vpwr 0 1.8
VA a 0 pwl(0 1.8 1n 1.8 1.001n 0)
R1 vpwr y 1k
C1 y a 1p
.end
