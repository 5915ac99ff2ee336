* hcg_dlxtp_1 single strikes on the D input stage, ss corner, 1.6 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.param vdd=1.6
.temp 100
.include drivers_bench.spice
.end
