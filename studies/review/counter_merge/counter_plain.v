// Reference: one unprotected 4-bit counter
module tmr_counter4 (
    input  wire       CLK,
    input  wire       RESET_B,
    output reg  [3:0] COUNT
);

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) COUNT <= 4'd0;
        else          COUNT <= COUNT + 4'd1;

endmodule
