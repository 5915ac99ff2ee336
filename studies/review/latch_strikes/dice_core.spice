* hcg_dlxtp_1 as planned, storage ring, data inverter and output stage

* DICE ring
Xp0 n0 n3 vpwr vpwr pch w=0.42
Xn0 n0 n1 vgnd vgnd nch w=0.42
Xp1 n1 n0 vpwr vpwr pch w=0.42
Xn1 n1 n2 vgnd vgnd nch w=0.42
Xp2 n2 n1 vpwr vpwr pch w=0.42
Xn2 n2 n3 vgnd vgnd nch w=0.42
Xp3 n3 n2 vpwr vpwr pch w=0.42
Xn3 n3 n0 vgnd vgnd nch w=0.42

* data inverter
Xpd db d vpwr vpwr pch w=0.65
Xnd db d vgnd vgnd nch w=0.42

* guard gate on n1 and n3
Xpg1 guard_p n1 vpwr vpwr pch w=0.65
Xpg3 guard n3 guard_p vpwr pch w=0.65
Xng3 guard n3 guard_n vgnd nch w=0.42
Xng1 guard_n n1 vgnd vgnd nch w=0.42

* output inverter
Xpq q guard vpwr vpwr pch w=1.0
Xnq q guard vgnd vgnd nch w=0.65
