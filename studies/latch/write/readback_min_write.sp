* hcg_dlxtp_1 write and read back with all eight write devices at 0.42 um, ss corner, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../devices.spice
.include ../dlxtp.spice
.include ../widths.spice
.param w_write_n=0.42 w_write_p=0.42
.temp 100
.include readback_bench.spice
.end
