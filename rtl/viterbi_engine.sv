// ==============================================================================
// viterbi_engine.sv    forward pass and traceback of one block
// ==============================================================================

module viterbi_engine #(
    parameter int BLOCK = 64,
    parameter int STEPS = 1,
    parameter int TRACE = 8,
    parameter int CODES = ((BLOCK + 41 + STEPS - 1) / STEPS) * STEPS + 3
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  clear,
    input  logic                  load,
    input  logic                  first,
    input  logic [CODES-1:0][2:0] codes,
    input  logic [3:0][7:0][11:0] products,
    input  logic [7:0][17:0]      isi,
    input  logic [7:0][17:0]      isi_negated,
    input  logic [20:0]           bias_rising,
    input  logic [20:0]           bias_falling,
    output logic                  word_valid,
    output logic [31:0]           word
);

    localparam int PRE_RUN     = 16;
    localparam int LOOK_AHEAD  = 25;
    localparam int TOTAL       = PRE_RUN + BLOCK + LOOK_AHEAD;
    localparam int CYCLES      = (TOTAL + STEPS - 1) / STEPS;
    localparam int LAST_STEP   = (TOTAL - 1) % STEPS;
    localparam int EQUAL_CYCLE = PRE_RUN / STEPS;
    localparam int EQUAL_STEP  = PRE_RUN % STEPS;
    localparam int STAGES      = (BLOCK + LOOK_AHEAD + TRACE - 1) / TRACE;
    localparam int DEPTH       = (CYCLES + STAGES) * STEPS - PRE_RUN;
    localparam int WORDS       = BLOCK / 32;
    localparam int IDLE        = CYCLES + 1;
    localparam int PHASE_BITS  = $clog2(IDLE + 1);

    // --------------------------------------------------------------------------
    // Control
    // --------------------------------------------------------------------------

    logic [PHASE_BITS-1:0] phase;
    logic                  first_block;
    logic [STAGES-1:0]     tracing;
    logic [WORDS-1:0]      sending;
    logic                  finishing;

    assign finishing = (phase == PHASE_BITS'(CYCLES));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= PHASE_BITS'(IDLE);
            first_block <= 1'b0;
            tracing     <= '0;
            sending     <= '0;
        end else if (clear) begin
            phase       <= PHASE_BITS'(IDLE);
            first_block <= 1'b0;
            tracing     <= '0;
            sending     <= '0;
        end else begin
            if (load) begin
                phase       <= '0;
                first_block <= first;
            end else if (phase != PHASE_BITS'(IDLE)) begin
                phase <= phase + 1'b1;
            end
            tracing <= STAGES'({tracing, finishing});
            sending <= WORDS'({sending, tracing[STAGES-1]});
        end

    // --------------------------------------------------------------------------
    // Code window
    // --------------------------------------------------------------------------

    logic [CODES-1:0][2:0] window;

    always_ff @(posedge clk)
        if (load) window <= codes;
        else      window <= {(3 * STEPS)'(0), window[CODES-1:STEPS]};

    // --------------------------------------------------------------------------
    // Forward pass
    // --------------------------------------------------------------------------

    // Block 0 has no pre-run, so its metrics are made equal again just before
    // symbol 0, which may fall inside a cycle.
    logic [7:0][20:0]           metrics;
    logic [STEPS:0][7:0][20:0]  chain;
    logic [STEPS-1:0][7:0]      rows;
    logic                       restart, equalize;

    assign restart  = (phase == '0);
    assign equalize = first_block && (phase == PHASE_BITS'(EQUAL_CYCLE));
    assign chain[0] = (restart || (equalize && EQUAL_STEP == 0)) ? '0 : metrics;

    for (genvar i = 0; i < STEPS; i++) begin : step
        logic [7:0][20:0] entering;

        if (i == EQUAL_STEP && i != 0) begin : equal
            assign entering = equalize ? '0 : chain[i];
        end else begin : plain
            assign entering = chain[i];
        end

        viterbi_step trellis (
            .metrics_in   (entering),
            .codes        (window[i+3:i]),
            .products     (products),
            .isi          (isi),
            .isi_negated  (isi_negated),
            .bias_rising  (bias_rising),
            .bias_falling (bias_falling),
            .metrics_out  (chain[i+1]),
            .survivors    (rows[STEPS-1-i])
        );
    end

    // The last cycle overshoots the block when STEPS does not divide it.
    always_ff @(posedge clk)
        if (phase == PHASE_BITS'(CYCLES - 1)) metrics <= chain[LAST_STEP+1];
        else                                  metrics <= chain[STEPS];

    // --------------------------------------------------------------------------
    // Survivor memory
    // --------------------------------------------------------------------------

    // Newest step at index 0. It shifts every cycle, so step g of a block sits
    // at a fixed index in each traceback stage.
    logic [DEPTH-1:0][7:0] survivors;

    always_ff @(posedge clk)
        survivors <= {survivors[DEPTH-STEPS-1:0], rows};

    // --------------------------------------------------------------------------
    // Best final state
    // --------------------------------------------------------------------------

    // A tree in which the higher state wins only when strictly ahead picks the
    // same state as the reference's scan in state order, because final
    // metrics differ by less than 2^20 and so compare exactly.
    logic [2:0]  leader [15];
    logic [20:0] lead   [15];

    for (genvar s = 0; s < 8; s++) begin : entry
        assign leader[s] = 3'(s);
        assign lead[s]   = metrics[s];
    end

    for (genvar n = 0; n < 7; n++) begin : match
        logic [20:0] gap;
        logic        ahead;

        assign gap          = lead[2*n+1] + ~lead[2*n];
        assign ahead        = ~gap[20];
        assign leader[8+n]  = ahead ? leader[2*n+1] : leader[2*n];
        assign lead[8+n]    = ahead ? lead[2*n+1] : lead[2*n];
    end

    // --------------------------------------------------------------------------
    // Traceback
    // --------------------------------------------------------------------------

    logic [2:0]       trace_state;
    logic [BLOCK-1:0] decisions;

    logic [2:0] handoff [STAGES+1];

    assign handoff[0] = finishing ? leader[14] : trace_state;

    for (genvar k = 0; k < STAGES; k++) begin : stage
        localparam int TOP    = TOTAL - 1 - k * TRACE;
        localparam int BOTTOM = (TOTAL - (k + 1) * TRACE > PRE_RUN) ? TOTAL - (k + 1) * TRACE : PRE_RUN;

        logic [2:0] state [BOTTOM:TOP+1];

        assign state[TOP+1] = trace_state;

        for (genvar g = TOP; g >= BOTTOM; g--) begin : back
            assign state[g] = {state[g+1][1:0], survivors[(CYCLES+1+k)*STEPS-1-g][state[g+1]]};

            if (g < PRE_RUN + BLOCK) begin : held
                always_ff @(posedge clk)
                    if (tracing[k]) decisions[g-PRE_RUN] <= state[g+1][2];
            end
        end

        assign handoff[k+1] = tracing[k] ? state[BOTTOM] : handoff[k];
    end

    always_ff @(posedge clk)
        trace_state <= handoff[STAGES];

    // --------------------------------------------------------------------------
    // Output words
    // --------------------------------------------------------------------------

    logic [31:0] part [WORDS+1];

    assign part[0] = '0;

    for (genvar h = 0; h < WORDS; h++) begin : out
        assign part[h+1] = part[h] | (sending[h] ? decisions[32*h +: 32] : 32'd0);
    end

    assign word = part[WORDS];
    assign word_valid = |sending;

endmodule
