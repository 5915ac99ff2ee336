* hcg_dlxtp_1 widths in um, as in generator/topology/dlxtp.tcl. The width sweep
* (sweep/) chose the stacks, which the core nfets and MNDC follow; the core
* pfets, the input stage and the guard gate were then widened until the worse
* D to Q edge at tt met its figure (sweep/stage_tt_025C_1v80.sp).
.param w_core_n=0.84 w_core_p=0.64 w_stack=0.84
.param w_da_n=0.65 w_da_p=0.64 w_dc_p=0.84
.param w_guard_n=0.65 w_guard_p=0.64
.param w_out_n=0.65 w_out_p=1.0
