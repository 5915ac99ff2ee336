// Kept copies whose instances all see the three states in the same order
(* keep_hierarchy *)
module tmr_counter4_copy (
    input  wire       CLK,
    input  wire       RESET_B,
    input  wire [3:0] state_a,
    input  wire [3:0] state_b,
    input  wire [3:0] state_c,
    output reg  [3:0] state,
    output wire [3:0] voted
);

    assign voted = (state_a & state_b) | (state_b & state_c) | (state_c & state_a);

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

    tmr_counter4_copy copy_a (.CLK(CLK), .RESET_B(RESET_B), .state_a(state_a), .state_b(state_b),
                              .state_c(state_c), .state(state_a), .voted(voted_a));
    tmr_counter4_copy copy_b (.CLK(CLK), .RESET_B(RESET_B), .state_a(state_a), .state_b(state_b),
                              .state_c(state_c), .state(state_b), .voted(voted_b));
    tmr_counter4_copy copy_c (.CLK(CLK), .RESET_B(RESET_B), .state_a(state_a), .state_b(state_b),
                              .state_c(state_c), .state(state_c), .voted(voted_c));

    assign COUNT = voted_a;

endmodule
