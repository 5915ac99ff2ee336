* hcg_dlxtp_1 strikes on pairs of diffusions with 1 stored, bare schematic, ss corner, 1.6 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../devices.spice
.include ../widths.spice
.include ../wiring.spice
* The pair rows are chosen before the layout's wiring is known, so the pairs are
* struck on the bare schematic, where a node flips at a lower charge.
.param c_n0=0 c_n1=0 c_n2=0 c_n3=0 c_da=0 c_dc=0 c_qb=0
.include schematic.spice
.param vdd=1.6 stored_value=1
.csparam stored_value={stored_value}
.temp 100
xh vpwr vgnd d gate q hcg_dlxtp_1_schematic
.include pairs_bench.spice
.end
