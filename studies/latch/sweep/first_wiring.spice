* hcg_dlxtp_1 wiring capacitance of each net in F, from the first extracted
* layout (0.64 um stacks and core nfets, guard nfets in the stack's diffusion;
* signoff extract, then checks/wiring.py; run of 2026-12-20), on which the
* stack and core pfet widths were chosen
.param c_n0=2.814f c_n1=2.418f c_n2=2.676f c_n3=2.472f c_da=3.716f c_dc=2.601f c_qb=2.487f
