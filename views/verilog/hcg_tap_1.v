// hcg_tap_1, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module hcg_tap_1 (
`ifdef USE_POWER_PINS
    VPWR,
    VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
endmodule
`endcelldefine
