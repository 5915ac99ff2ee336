* hcg_dlxtp_1 write and read back, sf corner, 1.6 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.param vdd=1.6
.temp 100
.include readback_bench.spice
.end
