* tiny: an inverter with hand-checked wiring capacitance
.subckt tiny A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 Y Y_1 12.5
C0 A VGND 2.5e-17
C1 A Y 0.1f
C2 Y VGND 3.2e-16
C3 Y VPWR 40a
.ends tiny
