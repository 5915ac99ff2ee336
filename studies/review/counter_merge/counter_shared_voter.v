// Reading A: one set of voters, every copy counts from its output
module tmr_counter4 (
    input  wire       CLK,
    input  wire       RESET_B,
    output wire [3:0] COUNT
);

    reg  [3:0] copy_a, copy_b, copy_c;
    wire [3:0] voted = (copy_a & copy_b) | (copy_b & copy_c) | (copy_c & copy_a);

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) copy_a <= 4'd0;
        else          copy_a <= voted + 4'd1;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) copy_b <= 4'd0;
        else          copy_b <= voted + 4'd1;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) copy_c <= 4'd0;
        else          copy_c <= voted + 4'd1;

    assign COUNT = voted;

endmodule
