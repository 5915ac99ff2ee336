// hcg_maj3_4, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module hcg_maj3_4 (
    X,
    A,
    B,
    C
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
    input B;
    input C;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign X = (A&B)|(B&C)|(C&A);

    // delays of the Liberty at an input slew of 0.0230506 ns and a load of 0.01032 pF
    specify
        (A => X) = (0.1879, 0.4647);
        (B => X) = (0.1906, 0.4656);
        (C => X) = (0.1796, 0.4314);
    endspecify
endmodule
`endcelldefine
