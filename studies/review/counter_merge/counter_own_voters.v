// Reading B: every copy has its own voters, written out three times
module tmr_counter4 (
    input  wire       CLK,
    input  wire       RESET_B,
    output wire [3:0] COUNT
);

    reg  [3:0] copy_a, copy_b, copy_c;
    wire [3:0] voted_a = (copy_a & copy_b) | (copy_b & copy_c) | (copy_c & copy_a);
    wire [3:0] voted_b = (copy_b & copy_c) | (copy_c & copy_a) | (copy_a & copy_b);
    wire [3:0] voted_c = (copy_c & copy_a) | (copy_a & copy_b) | (copy_b & copy_c);

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) copy_a <= 4'd0;
        else          copy_a <= voted_a + 4'd1;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) copy_b <= 4'd0;
        else          copy_b <= voted_b + 4'd1;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) copy_c <= 4'd0;
        else          copy_c <= voted_c + 4'd1;

    assign COUNT = voted_a;

endmodule
