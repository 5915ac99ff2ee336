* hcg_dlxtp_1 widths in um, as in generator/topology/dlxtp.tcl
.param w_core_n=0.42 w_core_p=0.42
.param w_write_n=0.42 w_write_p=0.42
.param w_gate_n=0.42 w_gate_p=0.42
.param w_data_n=0.42 w_data_p=0.42
.param w_guard_n=0.42 w_guard_p=0.42
.param w_out_n=0.65 w_out_p=1.0
