* hcg_dlxtp_1 schematic, flat so that benches can reach the internal nodes
* Widths come from widths.spice and each net's wiring capacitance from wiring.spice.
* MNDC takes the stack's width, because the layout draws it in the stack's diffusion.

* DICE core
XMP0 n0 n3 vpwr vpwr pch w={w_core_p}
XMN0 n0 n1 vgnd vgnd nch w={w_core_n}
XMP1 n1 n0 vpwr vpwr pch w={w_core_p}
XMN1 n1 n2 vgnd vgnd nch w={w_core_n}
XMP2 n2 n1 vpwr vpwr pch w={w_core_p}
XMN2 n2 n3 vgnd vgnd nch w={w_core_n}
XMP3 n3 n2 vpwr vpwr pch w={w_core_p}
XMN3 n3 n0 vgnd vgnd nch w={w_core_n}

* pull-down write stacks: clock nfet next to the node, data nfet below it
XMC0 n0 gate w0 vgnd nch w={w_stack}
XMD0 w0 da vgnd vgnd nch w={w_stack}
XMC1 n1 gate w1 vgnd nch w={w_stack}
XMD1 w1 dc vgnd vgnd nch w={w_stack}
XMC2 n2 gate w2 vgnd nch w={w_stack}
XMD2 w2 da vgnd vgnd nch w={w_stack}
XMC3 n3 gate w3 vgnd nch w={w_stack}
XMD3 w3 dc vgnd vgnd nch w={w_stack}

* D input stage: da = !D, dc = !da
XMNDA da d vgnd vgnd nch w={w_da_n}
XMPDA da d vpwr vpwr pch w={w_da_p}
XMNDC dc da vgnd vgnd nch w={w_stack}
XMPDC dc da vpwr vpwr pch w={w_dc_p}

* guard gate on n0 and n2
XMNQ2 qb n2 s1 vgnd nch w={w_guard_n}
XMNQ0 s1 n0 vgnd vgnd nch w={w_guard_n}
XMPQ2 qb n2 t1 vpwr pch w={w_guard_p}
XMPQ0 t1 n0 vpwr vpwr pch w={w_guard_p}

* output inverter
XMNO q qb vgnd vgnd nch w={w_out_n}
XMPO q qb vpwr vpwr pch w={w_out_p}

* wiring of the layout, to ground
Cwire_n0 n0 vgnd {c_n0}
Cwire_n1 n1 vgnd {c_n1}
Cwire_n2 n2 vgnd {c_n2}
Cwire_n3 n3 vgnd {c_n3}
Cwire_da da vgnd {c_da}
Cwire_dc dc vgnd {c_dc}
Cwire_qb qb vgnd {c_qb}
