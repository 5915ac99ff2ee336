* hcg_dlxtp_1 write and read back, sf corner, 1.8 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.param vdd=1.8
.temp 25
.include readback_bench.spice
.end
