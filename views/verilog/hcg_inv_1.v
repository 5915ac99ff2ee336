// hcg_inv_1, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module hcg_inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign Y = ~A;

    // delays of the Liberty at an input slew of 0.0230506 ns and a load of 0.01032 pF
    specify
        (A => Y) = (0.0777, 0.0489);
    endspecify
endmodule
`endcelldefine
