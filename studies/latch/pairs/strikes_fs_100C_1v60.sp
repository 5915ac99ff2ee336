* hcg_dlxtp_1 single strikes on the schematic, fs corner, 1.6 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.include ../devices.spice
.include ../widths.spice
.include ../wiring.spice
.include schematic.spice
.param vdd=1.6
.temp 100
xh vpwr vgnd d gate q hcg_dlxtp_1_schematic
.include strikes_bench.spice
.end
