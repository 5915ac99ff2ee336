* hcg_dlxtp_1 extracted, write and read back, fs corner, 1.80 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.param vdd=1.8
.temp 25
.include extracted.spice
.include bench.spice
.end
