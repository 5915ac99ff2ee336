// Fixed counter: every copy holds its register, its own voters and its incrementer
// in a module that synthesis must not flatten.

// The other two copies enter in rotated order (copy_a sees b then c, copy_b sees
// c then a), so no two instances have equal input connections. This keeps the
// voter cells apart even if an opt_merge runs on the flattened netlist.
(* keep_hierarchy *)
module tmr_counter4_copy (
    input  wire       CLK,
    input  wire       RESET_B,
    input  wire [3:0] state_next,
    input  wire [3:0] state_prev,
    output reg  [3:0] state,
    output wire [3:0] voted
);

    assign voted = (state & state_next) | (state_next & state_prev) | (state_prev & state);

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) state <= 4'd0;
        else          state <= voted + 4'd1;

endmodule

module tmr_counter4 (
    input  wire       CLK,
    input  wire       RESET_B,
    output wire [3:0] COUNT
);

    wire [3:0] state_a, state_b, state_c;
    wire [3:0] voted_a, voted_b, voted_c;

    tmr_counter4_copy copy_a (.CLK(CLK), .RESET_B(RESET_B), .state_next(state_b), .state_prev(state_c),
                              .state(state_a), .voted(voted_a));
    tmr_counter4_copy copy_b (.CLK(CLK), .RESET_B(RESET_B), .state_next(state_c), .state_prev(state_a),
                              .state(state_b), .voted(voted_b));
    tmr_counter4_copy copy_c (.CLK(CLK), .RESET_B(RESET_B), .state_next(state_a), .state_prev(state_b),
                              .state(state_c), .voted(voted_c));

    assign COUNT = voted_a;

endmodule
