* hcg_dlxtp_1 schematic, flat so that benches can reach the internal nodes
* Widths come from the parameters in widths.spice.

* DICE core
XMP0 n0 n3 vpwr vpwr pch w={w_core_p}
XMN0 n0 n1 vgnd vgnd nch w={w_core_n}
XMP1 n1 n0 vpwr vpwr pch w={w_core_p}
XMN1 n1 n2 vgnd vgnd nch w={w_core_n}
XMP2 n2 n1 vpwr vpwr pch w={w_core_p}
XMN2 n2 n3 vgnd vgnd nch w={w_core_n}
XMP3 n3 n2 vpwr vpwr pch w={w_core_p}
XMN3 n3 n0 vgnd vgnd nch w={w_core_n}

* write transmission gates
XMNW0 n0 gate dt vgnd nch w={w_write_n}
XMPW0 n0 g0 dt vpwr pch w={w_write_p}
XMNW1 n1 gate db vgnd nch w={w_write_n}
XMPW1 n1 g1 db vpwr pch w={w_write_p}
XMNW2 n2 gate dt vgnd nch w={w_write_n}
XMPW2 n2 g2 dt vpwr pch w={w_write_p}
XMNW3 n3 gate db vgnd nch w={w_write_n}
XMPW3 n3 g3 db vpwr pch w={w_write_p}

* GATE inverters, one per write gate
XMNG0 g0 gate vgnd vgnd nch w={w_gate_n}
XMPG0 g0 gate vpwr vpwr pch w={w_gate_p}
XMNG1 g1 gate vgnd vgnd nch w={w_gate_n}
XMPG1 g1 gate vpwr vpwr pch w={w_gate_p}
XMNG2 g2 gate vgnd vgnd nch w={w_gate_n}
XMPG2 g2 gate vpwr vpwr pch w={w_gate_p}
XMNG3 g3 gate vgnd vgnd nch w={w_gate_n}
XMPG3 g3 gate vpwr vpwr pch w={w_gate_p}

* D input stage: D drives da only; da drives dt, which writes n0 and n2,
* and dc, which no write gate loads; dc drives db, which writes n1 and n3
XMNDA da d vgnd vgnd nch w={w_data_n}
XMPDA da d vpwr vpwr pch w={w_data_p}
XMNDT dt da vgnd vgnd nch w={w_data_n}
XMPDT dt da vpwr vpwr pch w={w_data_p}
XMNDC dc da vgnd vgnd nch w={w_data_n}
XMPDC dc da vpwr vpwr pch w={w_data_p}
XMNDB db dc vgnd vgnd nch w={w_data_n}
XMPDB db dc vpwr vpwr pch w={w_data_p}

* guard gate on n0 and n2
XMNQ2 qb n2 s1 vgnd nch w={w_guard_n}
XMNQ0 s1 n0 vgnd vgnd nch w={w_guard_n}
XMPQ2 qb n2 t1 vpwr pch w={w_guard_p}
XMPQ0 t1 n0 vpwr vpwr pch w={w_guard_p}

* output inverter
XMNO q qb vgnd vgnd nch w={w_out_n}
XMPO q qb vpwr vpwr pch w={w_out_p}
