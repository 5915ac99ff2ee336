* hcg_tap_1, written by generator/hcg.tcl from generator/topology/tap.tcl
.SUBCKT hcg_tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
* the n-well is tied to VPWR and the substrate to VGND inside the cell
.ENDS hcg_tap_1
