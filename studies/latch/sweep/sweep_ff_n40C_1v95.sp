* hcg_dlxtp_1 width sweep on the schematic with wiring, ff corner, 1.95 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40

* stack widths, core pfet widths, and core nfets following the stack (0) or at 0.42 um
.control
set stacks = ( 0.64 0.84 1.0 )
set pfets = ( 0.42 0.64 )
set nfets = ( 0 0.42 )
.endc

.include schematic.spice
.include ../write/bench.spice
.end
