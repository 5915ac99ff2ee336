// hcg_dlxtp_1, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module hcg_dlxtp_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input D;
    input GATE;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    reg stored;

    // transparent while GATE is high
    always @(GATE or D)
        if (GATE)
            stored <= D;
    assign Q = stored;

    // delays of the Liberty at an input slew of 0.0230506 ns and a load of 0.01032 pF,
    // setup, hold and width at the same GATE and D slews
    specify
        (D => Q) = (0.4792, 0.4511);
        (posedge GATE => (Q +: D)) = (0.3613, 0.3199);
        $setup(D, negedge GATE, 0.2727);
        $hold(negedge GATE, D, -0.2332);
        $width(posedge GATE, 0.1281);
    endspecify
endmodule
`endcelldefine
