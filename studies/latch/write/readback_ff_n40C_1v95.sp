* hcg_dlxtp_1 write and read back, ff corner, 1.95 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.param vdd=1.95
.temp -40
.include readback_bench.spice
.end
