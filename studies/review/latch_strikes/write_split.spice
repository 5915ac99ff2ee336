* write path with its own GATE inverter per storage node

Xpgi0 gate_b0 gate vpwr vpwr pch w=0.65
Xngi0 gate_b0 gate vgnd vgnd nch w=0.42
Xpgi1 gate_b1 gate vpwr vpwr pch w=0.65
Xngi1 gate_b1 gate vgnd vgnd nch w=0.42
Xpgi2 gate_b2 gate vpwr vpwr pch w=0.65
Xngi2 gate_b2 gate vgnd vgnd nch w=0.42
Xpgi3 gate_b3 gate vpwr vpwr pch w=0.65
Xngi3 gate_b3 gate vgnd vgnd nch w=0.42

Xtn0 n0 gate d vgnd nch w=0.42
Xtp0 n0 gate_b0 d vpwr pch w=0.42
Xtn1 n1 gate db vgnd nch w=0.42
Xtp1 n1 gate_b1 db vpwr pch w=0.42
Xtn2 n2 gate d vgnd nch w=0.42
Xtp2 n2 gate_b2 d vpwr pch w=0.42
Xtn3 n3 gate db vgnd nch w=0.42
Xtp3 n3 gate_b3 db vpwr pch w=0.42
