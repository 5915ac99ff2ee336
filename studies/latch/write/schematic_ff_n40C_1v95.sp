* hcg_dlxtp_1 schematic, write and read back, ff corner, 1.95 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.95
.temp -40
.include schematic.spice
.include bench.spice
.end
