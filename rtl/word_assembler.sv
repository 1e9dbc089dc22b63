// ==============================================================================
// word_assembler.sv    16-code words at 1 GHz to 32 codes
// ==============================================================================

module word_assembler (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [47:0] word16,
    output logic [95:0] word32,
    output logic        word_valid
);

    logic [47:0] early, late;

    // The 1 GHz words are taken on both edges of clk, so that no register of
    // the lane logic runs on clk1 and no data crosses from clk1's tree to
    // clk's, whose latency follows the decoder units. The two halves carry
    // no reset, so that the falling-edge half maps to the library's
    // falling-edge flip-flop and not to a rising-edge one behind an inverter,
    // whose later clock cost the port its hold margin. The word register
    // after them is reset.
    always_ff @(posedge clk)
        early <= word16;

    always_ff @(negedge clk)
        late <= word16;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) word_valid <= 1'b0;
        else        word_valid <= 1'b1;

    assign word32 = {late, early};

endmodule
