* hcg_dlxtp_1 wiring capacitance of each net in F, from the extracted layout as
* drawn (signoff extract, then checks/wiring.py; run of 2026-12-20)
.param c_n0=3.311f c_n1=1.828f c_n2=3.815f c_n3=2.166f c_da=3.173f c_dc=2.130f c_qb=1.858f
