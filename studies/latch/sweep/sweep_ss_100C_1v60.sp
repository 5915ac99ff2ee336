* hcg_dlxtp_1 width sweep on the schematic with wiring, ss corner, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100

* stack widths, core pfet widths, and core nfets following the stack (0) or at 0.42 um
.control
set stacks = ( 0.64 0.84 1.0 )
set pfets = ( 0.42 0.64 )
set nfets = ( 0 0.42 )
set energy
.endc

.include schematic.spice
.include ../write/bench.spice
.end
