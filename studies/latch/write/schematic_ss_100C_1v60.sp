* hcg_dlxtp_1 schematic, write and read back, ss corner, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.6
.temp 100
.include schematic.spice
.include bench.spice
.end
