* continued: a port list and capacitors split over lines
.subckt continued A
+ Y VGND
C0 A
+ Y 1.5e-16
C1 Y VGND
+ 0.2f
.ends continued
