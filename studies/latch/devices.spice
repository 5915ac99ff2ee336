* Kit device wrappers for one finger, with drain and source areas
* Drain and source areas are given explicitly (0.29 um by W) because the kit
* defaults of zero leave a node with gate capacitance only.

.subckt nch d g s b w=0.42
X0 d g s b sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends nch

.subckt pch d g s b w=0.42
X0 d g s b sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends pch
