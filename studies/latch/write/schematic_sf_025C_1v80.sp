* hcg_dlxtp_1 schematic, write and read back, sf corner, 1.80 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.param vdd=1.8
.temp 25
.include schematic.spice
.include bench.spice
.end
