* Kit device wrappers with drain and source areas for a single finger
* Junction areas are given explicitly because the kit defaults of zero leave the
* struck nodes with gate capacitance only, which would understate the critical charge.

.subckt nch d g s b w=0.42
X0 d g s b sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends nch

.subckt pch d g s b w=0.42
X0 d g s b sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends pch
