// ==============================================================================
// viterbi_decoder.sv    block-parallel 8-state Viterbi decoder
// ==============================================================================

module viterbi_decoder #(
    parameter int BLOCK = 128,
    parameter int TRACE = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        word_valid,
    input  logic [95:0] word,
    input  logic [31:0] taps,
    output logic        bits_valid,
    output logic [31:0] bits
);

    localparam int PRE_RUN    = 16;
    localparam int LOOK_AHEAD = 25;
    localparam int TOTAL      = PRE_RUN + BLOCK + LOOK_AHEAD;
    localparam int SLOTS      = BLOCK / 32;
    localparam int STAGES     = (TOTAL + SLOTS - 1) / SLOTS;
    localparam int LEAD       = 2;
    localparam int HELD       = (80 + 31 * (TOTAL - 1) + 31) / 32;
    localparam int TRACES     = (BLOCK + LOOK_AHEAD + TRACE - 1) / TRACE;
    localparam int EMIT       = TOTAL + 1 + TRACES;
    localparam int EMIT_SLOT  = EMIT % SLOTS;
    localparam int EQUAL      = PRE_RUN / SLOTS;
    localparam int SLOT_BITS  = (SLOTS > 1) ? $clog2(SLOTS) : 1;

    // Delay from its step to the traceback stage that reads a survivor row
    function automatic int wait_of(int step);
        return TOTAL + (TOTAL - 1 - step) / TRACE - step;
    endfunction

    // --------------------------------------------------------------------------
    // Tap products
    // --------------------------------------------------------------------------

    // Taps are static while enabled, so every product is formed once here and
    // the stages only select them. The autocorrelation is taken from the taps
    // port and the code products from its registered copy, because ABC's
    // equivalence sweep stalled on the two sets of multipliers sharing inputs.
    logic signed [7:0]      given [4], h [4];
    logic signed [16:0]     s1, s2, s3;
    logic [3:0][7:0]        taps_held;
    logic [3:0][7:0][11:0]  products;
    logic [7:0][17:0]       isi, isi_negated;
    logic [20:0]            bias_rising, bias_falling;

    for (genvar j = 0; j < 4; j++) begin : unpack
        assign given[j] = $signed(taps[8*j +: 8]);
        assign h[j]     = $signed(taps_held[j]);
    end

    always_ff @(posedge clk) begin
        taps_held    <= taps;
        s1           <= 17'(given[0] * given[1]) + 17'(given[1] * given[2]) + 17'(given[2] * given[3]);
        s2           <= 17'(given[0] * given[2]) + 17'(given[1] * given[3]);
        s3           <= 17'(given[0] * given[3]);
        bias_rising  <= -(21'(s3) <<< 1);
        bias_falling <= 21'(s3) <<< 1;
    end

    // r = 2c - 7 is the code with its top bit inverted and a one appended
    for (genvar j = 0; j < 4; j++) begin : tap
        for (genvar c = 0; c < 8; c++) begin : code
            always_ff @(posedge clk)
                products[j][c] <= 12'(h[j] * $signed(4'(2 * c - 7)));
        end
    end

    // isi(p) = s1 b(k-1) + s2 b(k-2) + s3 b(k-3) with b = 2 u - 1 from p = 4 u1 + 2 u2 + u3
    for (genvar p = 0; p < 8; p++) begin : past
        logic [17:0] sum;

        assign sum = ((p & 4) != 0 ? 18'(s1) : -18'(s1)) + ((p & 2) != 0 ? 18'(s2) : -18'(s2))
                   + ((p & 1) != 0 ? 18'(s3) : -18'(s3));

        always_ff @(posedge clk) begin
            isi[p]         <= sum;
            isi_negated[p] <= -sum;
        end
    end

    // --------------------------------------------------------------------------
    // Stream and block entry
    // --------------------------------------------------------------------------

    // Block n enters stage 0 with word 2 + SLOTS n and takes one trellis step a
    // cycle, so every stage reads its codes at fixed places in the history.
    // The history shifts every cycle, which is why the stream may have no gaps.
    logic [HELD-1:0][95:0]      history;
    logic [32*HELD-1:0][2:0]    recent;
    logic [1:0]                 warm;
    logic [SLOT_BITS-1:0]       slot;
    logic                       started, start;

    assign start  = enable && word_valid && (warm == 2'(LEAD)) && (slot == '0);
    assign recent = history;

    always_ff @(posedge clk)
        history <= {word, history[HELD-1:1]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            warm    <= '0;
            slot    <= '0;
            started <= 1'b0;
        end else if (!enable) begin
            warm    <= '0;
            slot    <= '0;
            started <= 1'b0;
        end else if (word_valid) begin
            if (warm != 2'(LEAD)) warm <= warm + 1'b1;
            else                  slot <= (slot == SLOT_BITS'(SLOTS - 1)) ? '0 : slot + 1'b1;
            if (start) started <= 1'b1;
        end

    // Block 0 has no pre-run, so its metrics are made equal again at symbol 0.
    logic [PRE_RUN-1:0] first_line;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       first_line <= '0;
        else if (!enable) first_line <= '0;
        else              first_line <= {first_line[PRE_RUN-2:0], start && !started};

    // --------------------------------------------------------------------------
    // Forward stages
    // --------------------------------------------------------------------------

    logic [STAGES-1:0][7:0][20:0] metrics;

    for (genvar j = 0; j < STAGES; j++) begin : stage
        logic [7:0][20:0]       previous;
        logic [7:0]             row;
        logic [SLOTS-1:0][11:0] windows;

        if (j == 0) begin : head
            assign previous = '0;
        end else if (j == EQUAL) begin : equal
            assign previous = first_line[PRE_RUN-1] ? '0 : metrics[j-1];
        end else begin : body
            assign previous = metrics[j-1];
        end

        for (genvar s = 0; s < SLOTS; s++) begin : place
            localparam int AT = 32 * HELD - 80 - 31 * (SLOTS * j + s);
            if (AT >= 0) begin : held
                assign windows[s] = recent[AT+3:AT];
            end else begin : beyond
                assign windows[s] = '0;
            end
        end

        viterbi_stage forward (
            .clk          (clk),
            .shift        (slot == '0),
            .previous     (previous),
            .codes        (windows[slot]),
            .products     (products),
            .isi          (isi),
            .isi_negated  (isi_negated),
            .bias_rising  (bias_rising),
            .bias_falling (bias_falling),
            .metrics      (metrics[j]),
            .survivors    (row)
        );

        // Survivor rows of block steps wait here for their traceback stage.
        if (SLOTS * j + SLOTS - 1 >= PRE_RUN) begin : trail
            localparam int FIRST  = (SLOTS * j > PRE_RUN) ? SLOTS * j : PRE_RUN;
            localparam int LENGTH = wait_of(FIRST) + 1;

            logic [LENGTH-1:0][7:0] rows;

            always_ff @(posedge clk)
                rows <= (8 * LENGTH)'({rows, row});
        end
    end

    // --------------------------------------------------------------------------
    // Best final state
    // --------------------------------------------------------------------------

    // A tree in which the higher state wins only when strictly ahead picks the
    // same state as the reference's scan in state order, because final
    // metrics differ by less than 2^20 and so compare exactly.
    logic [2:0]  leader [15];
    logic [20:0] lead   [15];
    logic [2:0]  best;

    for (genvar s = 0; s < 8; s++) begin : entry
        assign leader[s] = 3'(s);
        assign lead[s]   = metrics[STAGES-1][s];
    end

    for (genvar n = 0; n < 7; n++) begin : match
        logic [20:0] gap;
        logic        ahead;

        assign gap         = lead[2*n+1] + ~lead[2*n];
        assign ahead       = ~gap[20];
        assign leader[8+n] = ahead ? leader[2*n+1] : leader[2*n];
        assign lead[8+n]   = ahead ? lead[2*n+1] : lead[2*n];
    end

    always_ff @(posedge clk)
        best <= leader[14];

    // --------------------------------------------------------------------------
    // Traceback
    // --------------------------------------------------------------------------

    // Stage k runs in cycle TOTAL + 1 + k of a block and every bit it decides
    // is delayed to the cycle in which its word is sent.
    logic [2:0]       trace_state [TRACES+1];
    logic [BLOCK-1:0] decided;

    assign trace_state[0] = best;

    for (genvar k = 0; k < TRACES; k++) begin : back
        localparam int TOP    = TOTAL - 1 - k * TRACE;
        localparam int BOTTOM = (TOTAL - (k + 1) * TRACE > PRE_RUN) ? TOTAL - (k + 1) * TRACE : PRE_RUN;

        logic [2:0] state [BOTTOM:TOP+1];
        logic [2:0] kept;

        assign state[TOP+1] = trace_state[k];

        for (genvar g = TOP; g >= BOTTOM; g--) begin : step
            localparam int AT = TOTAL + k - g;

            assign state[g] = {state[g+1][1:0], stage[g/SLOTS].trail.rows[AT][state[g+1]]};

            if (g < PRE_RUN + BLOCK) begin : bit_delay
                localparam int DELAY = TRACES - k + (g - PRE_RUN) / 32;

                logic [DELAY-1:0] line;

                always_ff @(posedge clk)
                    line <= DELAY'({line, state[g+1][2]});

                assign decided[g-PRE_RUN] = line[DELAY-1];
            end
        end

        always_ff @(posedge clk)
            kept <= state[BOTTOM];

        assign trace_state[k+1] = kept;
    end

    // --------------------------------------------------------------------------
    // Output
    // --------------------------------------------------------------------------

    logic [EMIT+SLOTS-2:0]     live;
    logic [SLOTS-1:0][31:0]    words;
    logic [SLOT_BITS-1:0]      part;

    assign words = decided;
    assign part  = SLOT_BITS'((int'(slot) + SLOTS - EMIT_SLOT) % SLOTS);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       live <= '0;
        else if (!enable) live <= '0;
        else              live <= {live[EMIT+SLOTS-3:0], start};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bits_valid <= 1'b0;
            bits       <= '0;
        end else begin
            bits_valid <= |live[EMIT+SLOTS-2:EMIT-1];
            bits       <= (|live[EMIT+SLOTS-2:EMIT-1]) ? words[part] : '0;
        end

endmodule
