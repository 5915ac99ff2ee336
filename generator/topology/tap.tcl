# hcg_tap: ties the n-well to VPWR and the substrate to VGND
cell     tap
kind     tap
