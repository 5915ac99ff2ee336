* unparsed_line: an inductor, which the reader does not know
.subckt unparsed_line A Y VGND
C0 A Y 1e-17
L0 A VGND 1n
.ends unparsed_line
