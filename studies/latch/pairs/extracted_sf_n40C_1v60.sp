* hcg_dlxtp_1 single strikes on the extracted netlist, sf corner, 1.6 V, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.include ../../../build/extracted/hcg_dlxtp_1.spice
.param vdd=1.6
.temp -40
xh d gate q vgnd vgnd vpwr vpwr hcg_dlxtp_1
.include strikes_bench.spice
.end
