// ==============================================================================
// viterbi_step.sv    one trellis step, matched filter and eight ACS
// ==============================================================================

module viterbi_step (
    input  logic [7:0][20:0]      metrics_in,
    input  logic [3:0][2:0]       codes,
    input  logic [3:0][7:0][11:0] products,
    input  logic [7:0][17:0]      isi,
    input  logic [7:0][17:0]      isi_negated,
    input  logic [20:0]           bias_rising,
    input  logic [20:0]           bias_falling,
    output logic [7:0][20:0]      metrics_out,
    output logic [7:0]            survivors
);

    // --------------------------------------------------------------------------
    // Matched filter
    // --------------------------------------------------------------------------

    // products[j][c] holds h_j (2c - 7)
    logic [20:0] lift;

    assign lift = 21'($signed({13'($signed(products[0][codes[0]])) + 13'($signed(products[1][codes[1]]))
                             + 13'($signed(products[2][codes[2]])) + 13'($signed(products[3][codes[3]])),
                               5'b0}));

    // --------------------------------------------------------------------------
    // Add, compare, select
    // --------------------------------------------------------------------------

    // States q and 4 + q share the predecessors 2q (b(k-3) = -1) and 2q + 1.
    // Every metric gains 16 z per step, which no difference sees, so b = +1
    // adds 32 z - isi and b = -1 adds isi alone.
    //
    // The high predecessor wins when its metric less the low one's less
    // 2 b s3 is positive. The sum below is that difference less one, and its
    // sign is exact because the difference never reaches 2^20 (metric_bound
    // of the Python decoder, 966656 for any 8-bit taps).
    for (genvar q = 0; q < 4; q++) begin : butterfly
        logic [20:0] high, low, low_inverted;
        logic [20:0] gap_rising, gap_falling;
        logic        take_rising, take_falling;
        logic [20:0] base_rising, base_falling;
        logic [17:0] add_rising, add_falling;

        assign high         = metrics_in[2*q+1];
        assign low          = metrics_in[2*q];
        assign low_inverted = ~low;
        assign gap_rising   = high + low_inverted + bias_rising;
        assign gap_falling  = high + low_inverted + bias_falling;
        assign take_rising  = ~gap_rising[20];
        assign take_falling = ~gap_falling[20];

        assign base_rising  = take_rising  ? high : low;
        assign base_falling = take_falling ? high : low;
        assign add_rising   = take_rising  ? isi_negated[2*q+1] : isi_negated[2*q];
        assign add_falling  = take_falling ? isi[2*q+1] : isi[2*q];

        assign metrics_out[4+q] = base_rising + lift + 21'($signed(add_rising));
        assign metrics_out[q]   = base_falling + 21'($signed(add_falling));
        assign survivors[4+q]   = take_rising;
        assign survivors[q]     = take_falling;
    end

endmodule
