// ==============================================================================
// viterbi_stage.sv    one pipeline stage of the forward pass
// ==============================================================================

module viterbi_stage (
    input  logic                  clk,
    input  logic                  shift,
    input  logic [7:0][20:0]      previous,
    input  logic [3:0][2:0]       codes,
    input  logic [3:0][7:0][11:0] products,
    input  logic [7:0][17:0]      isi,
    input  logic [7:0][17:0]      isi_negated,
    input  logic [20:0]           bias_rising,
    input  logic [20:0]           bias_falling,
    output logic [7:0][20:0]      metrics,
    output logic [7:0]            survivors
);

    // a block moves in from the previous stage on shift, else steps on here
    logic [7:0][20:0] entering, stepped;

    assign entering = shift ? previous : metrics;

    viterbi_step trellis (
        .metrics_in   (entering),
        .codes        (codes),
        .products     (products),
        .isi          (isi),
        .isi_negated  (isi_negated),
        .bias_rising  (bias_rising),
        .bias_falling (bias_falling),
        .metrics_out  (stepped),
        .survivors    (survivors)
    );

    always_ff @(posedge clk)
        metrics <= stepped;

endmodule
