* hcg_dlxtp_1 schematic as a subcircuit, so that the schematic and extracted
* benches both reach its nets as xh.n0 and so on
.subckt hcg_dlxtp_1_schematic vpwr vgnd d gate q
.include ../dlxtp.spice
.ends hcg_dlxtp_1_schematic
