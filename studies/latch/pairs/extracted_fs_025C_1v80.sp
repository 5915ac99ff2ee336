* hcg_dlxtp_1 single strikes on the extracted netlist, fs corner, 1.8 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.include ../../../build/extracted/hcg_dlxtp_1.spice
.param vdd=1.8
.temp 25
xh d gate q vgnd vgnd vpwr vpwr hcg_dlxtp_1
.include strikes_bench.spice
.end
