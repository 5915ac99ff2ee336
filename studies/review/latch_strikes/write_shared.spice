* write path as planned, one GATE inverter for all four write gates

.param wgip=0.65

Xpgi gate_b gate vpwr vpwr pch w={wgip}
Xngi gate_b gate vgnd vgnd nch w=0.42

Xtn0 n0 gate d vgnd nch w=0.42
Xtp0 n0 gate_b d vpwr pch w=0.42
Xtn1 n1 gate db vgnd nch w=0.42
Xtp1 n1 gate_b db vpwr pch w=0.42
Xtn2 n2 gate d vgnd nch w=0.42
Xtp2 n2 gate_b d vpwr pch w=0.42
Xtn3 n3 gate db vgnd nch w=0.42
Xtp3 n3 gate_b db vpwr pch w=0.42
