* no_subckt: capacitors with no subcircuit around them
C0 A Y 1e-17
C1 Y VGND 2e-17
