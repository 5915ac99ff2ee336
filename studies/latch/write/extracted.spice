* hcg_dlxtp_1 as extracted from its layout by `make`, as instance xh with its own wiring
.include ../../../build/extracted/hcg_dlxtp_1.spice

xh d gate q vgnd vgnd vpwr vpwr hcg_dlxtp_1
