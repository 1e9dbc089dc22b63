// ==============================================================================
// word_assembler.sv    16-code words at 1 GHz to 32 codes
// ==============================================================================

module word_assembler (
    input  logic        clk1,
    input  logic        rst_n,
    input  logic        clk_logic,
    input  logic [47:0] word16,
    output logic [95:0] word32,
    output logic        word_valid
);

    logic [47:0] previous;

    // Capture on the clk1 edge where clk_logic falls, so that word32 is
    // steady for a whole 1 ns on either side of the next clk_logic rise.
    always_ff @(posedge clk1 or negedge rst_n)
        if (!rst_n) begin
            previous   <= '0;
            word32     <= '0;
            word_valid <= 1'b0;
        end else begin
            previous <= word16;
            if (clk_logic) begin
                word32     <= {word16, previous};
                word_valid <= 1'b1;
            end
        end

endmodule
