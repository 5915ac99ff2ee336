* hcg_dlxtp_1 single strikes on the schematic, ff corner, 1.95 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../devices.spice
.include ../widths.spice
.include ../wiring.spice
.include schematic.spice
.param vdd=1.95
.temp -40
xh vpwr vgnd d gate q hcg_dlxtp_1_schematic
.include strikes_bench.spice
.end
