* hcg_dlxtp_1 extracted, write and read back, fs corner, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.param vdd=1.6
.temp 100
.include extracted.spice
.include bench.spice
.end
