// ==============================================================================
// viterbi_step.sv    one trellis step, matched filter and eight ACS
// ==============================================================================

module viterbi_step (
    input  logic [7:0][20:0] metrics_in,
    input  logic [3:0][2:0]  codes,
    input  logic [3:0][7:0]  taps,
    input  logic [7:0][17:0] isi,
    input  logic [18:0]      twice_s3,
    output logic [7:0][20:0] metrics_out,
    output logic [7:0]       survivors
);

    // --------------------------------------------------------------------------
    // Matched filter
    // --------------------------------------------------------------------------

    // r = 2c - 7 is the code with its top bit inverted and a one appended
    logic signed [11:0] products [4];
    logic signed [12:0] matched;

    for (genvar j = 0; j < 4; j++) begin : tap
        assign products[j] = $signed(taps[j]) * $signed({~codes[j][2], codes[j][1:0], 1'b1});
    end

    assign matched = 13'(products[0]) + 13'(products[1]) + 13'(products[2]) + 13'(products[3]);

    // --------------------------------------------------------------------------
    // Branch terms
    // --------------------------------------------------------------------------

    // Every metric gains 16 z per step, which no wrapped difference sees. The
    // b = +1 branches become 32 z - isi and the b = -1 branches isi, a constant.
    logic [7:0][18:0] rising;

    for (genvar p = 0; p < 8; p++) begin : branch
        assign rising[p] = 19'($signed({matched, 5'b0})) - 19'($signed(isi[p]));
    end

    // --------------------------------------------------------------------------
    // Add, compare, select
    // --------------------------------------------------------------------------

    // States q and 4 + q share the predecessors 2q (b(k-3) = -1) and 2q + 1.
    // The high predecessor wins only on a positive wrapped difference.
    for (genvar q = 0; q < 4; q++) begin : butterfly
        logic [20:0] spread, gap_rising, gap_falling;
        logic        take_rising, take_falling;
        logic [20:0] base_rising, base_falling;
        logic [18:0] add_rising, add_falling;

        assign spread       = metrics_in[2*q+1] - metrics_in[2*q];
        assign gap_rising   = spread - 21'($signed(twice_s3));
        assign gap_falling  = spread + 21'($signed(twice_s3));
        assign take_rising  = ~gap_rising[20] & (|gap_rising);
        assign take_falling = ~gap_falling[20] & (|gap_falling);

        assign base_rising  = take_rising  ? metrics_in[2*q+1] : metrics_in[2*q];
        assign base_falling = take_falling ? metrics_in[2*q+1] : metrics_in[2*q];
        assign add_rising   = take_rising  ? rising[2*q+1] : rising[2*q];
        assign add_falling  = 19'($signed(take_falling ? isi[2*q+1] : isi[2*q]));

        assign metrics_out[4+q] = base_rising  + 21'($signed(add_rising));
        assign metrics_out[q]   = base_falling + 21'($signed(add_falling));
        assign survivors[4+q]   = take_rising;
        assign survivors[q]     = take_falling;
    end

endmodule
