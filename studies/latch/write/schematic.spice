* hcg_dlxtp_1 schematic as instance xh, with the widths of widths.spice and the wiring of wiring.spice
.include ../devices.spice
.include ../widths.spice
.include ../wiring.spice

* The flat schematic is wrapped so that its nets are probed as on the extracted cell (xh.n0).
.subckt hcg_dlxtp_1_schematic d gate vpwr vgnd q
.include ../dlxtp.spice
.ends hcg_dlxtp_1_schematic

xh d gate vpwr vgnd q hcg_dlxtp_1_schematic
