* hcg_dlxtp_1 write and read back, fs corner, 1.6 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.param vdd=1.6
.temp -40
.include readback_bench.spice
.end
