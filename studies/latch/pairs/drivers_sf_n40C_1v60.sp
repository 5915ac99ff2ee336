* hcg_dlxtp_1 single strikes on the D input stage, sf corner, 1.6 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.param vdd=1.6
.temp -40
.include drivers_bench.spice
.end
