// hcg_buf_8, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module hcg_buf_8 (
    X,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign X = A;

    // delays of the Liberty at an input slew of 0.0230506 ns and a load of 0.01032 pF
    specify
        (A => X) = (0.0577, 0.0744);
    endspecify
endmodule
`endcelldefine
