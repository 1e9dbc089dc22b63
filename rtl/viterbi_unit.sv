// ==============================================================================
// viterbi_unit.sv    one hardened decoder unit of the chain
// ==============================================================================

module viterbi_unit #(
    parameter int BLOCK = 128
) (
    input  logic        clk,
    input  logic        rst_n,

    // bundle from the previous unit
    input  logic        enable_in,
    input  logic        token_valid_in,
    input  logic        token_first_in,
    input  logic [5:0]  token_index_in,
    input  logic [95:0] word_in,
    input  logic [27:0] taps_in,
    input  logic [32:0] correlation_in,

    // bundle to the next unit
    output logic        enable_out,
    output logic        token_valid_out,
    output logic        token_first_out,
    output logic [5:0]  token_index_out,
    output logic [95:0] word_out,
    output logic [27:0] taps_out,
    output logic [32:0] correlation_out,

    // decisions, valid in bit 32
    input  logic [32:0] bus_in,
    output logic [32:0] bus_out
);

    localparam int PRE_RUN    = 16;
    localparam int LOOK_AHEAD = 25;
    localparam int STEPS      = PRE_RUN + BLOCK + LOOK_AHEAD;
    localparam int CODES      = STEPS + 3;
    localparam int WORDS      = BLOCK / 32;
    localparam int UNITS      = (CODES + WORDS - 1) / WORDS;
    localparam int SPAN       = (CODES + PRE_RUN + 31) / 32;
    localparam int PERIOD     = WORDS * UNITS;
    localparam int HELD       = CODES - SPAN + 1;
    localparam int FORWARD    = 2;
    localparam int SURVIVOR   = LOOK_AHEAD - 2;
    localparam int DECIDING   = FORWARD + PRE_RUN + LOOK_AHEAD + 1;
    localparam int KEPT       = BLOCK - WORDS + 1;
    localparam int HAND_OUT   = DECIDING + KEPT;
    localparam int LAST_OUT   = (HAND_OUT + WORDS - 1) % PERIOD;
    localparam int PHASE_BITS = $clog2(PERIOD);

    // --------------------------------------------------------------------------
    // Bundle
    // --------------------------------------------------------------------------

    // Every input lands in a register, and the unit reads only these copies.
    // The token counts down at each hop, so the unit that sees 0 takes the
    // block, unit n takes blocks n, n + UNITS and so on.
    logic        enable, token_valid, token_first;
    logic [5:0]  token_index;
    logic [95:0] word;
    logic [27:0] taps;
    logic [32:0] correlation;
    logic        start, first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable      <= 1'b0;
            token_valid <= 1'b0;
        end else begin
            enable      <= enable_in;
            token_valid <= token_valid_in;
        end

    always_ff @(posedge clk) begin
        token_first <= token_first_in;
        token_index <= token_index_in;
        word        <= word_in;
        taps        <= taps_in;
        correlation <= correlation_in;
    end

    assign start = token_valid && token_index == '0;
    assign first = token_first;

    assign enable_out      = enable;
    assign token_valid_out = token_valid;
    assign token_first_out = token_first;
    assign token_index_out = (token_index == '0) ? 6'(UNITS - 1) : token_index - 1'b1;
    assign word_out        = word;
    assign taps_out        = taps;
    assign correlation_out = correlation;

    // --------------------------------------------------------------------------
    // Schedule
    // --------------------------------------------------------------------------

    // The phase is 0 in the start cycle and runs on modulo PERIOD. A block's
    // last word leaves in phase LAST_OUT, which is 0 at both block lengths, so
    // the hand-out ends in the start cycle of the unit's next block.
    logic [PHASE_BITS-1:0] phase_held, phase;
    logic                  running, handing, first_block;

    assign phase = start ? '0 : phase_held;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            phase_held <= '0;
        else
            phase_held <= (phase == PHASE_BITS'(PERIOD - 1)) ? '0 : phase + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running     <= 1'b0;
            handing     <= 1'b0;
            first_block <= 1'b0;
        end else if (!enable) begin
            running     <= 1'b0;
            handing     <= 1'b0;
            first_block <= 1'b0;
        end else begin
            if (start) begin
                running     <= 1'b1;
                first_block <= first;
            end else if (phase == PHASE_BITS'(HAND_OUT - 1)) begin
                running <= 1'b0;
            end
            if (phase == PHASE_BITS'(HAND_OUT - 1))
                handing <= running;
            else if (phase == PHASE_BITS'(LAST_OUT))
                handing <= 1'b0;
        end

    // --------------------------------------------------------------------------
    // Taps and ISI terms
    // --------------------------------------------------------------------------

    // Taps and autocorrelation are static while enabled.
    logic signed [7:0]  h [4];
    logic signed [10:0] s [3];
    logic [7:0][11:0]   isi;
    logic [15:0]        bias_rising, bias_falling;

    assign h[0] = $signed({1'b0, taps[6:0]});
    for (genvar j = 1; j < 4; j++) begin : unpack
        assign h[j] = 8'($signed(taps[7*j +: 7]));
    end
    for (genvar j = 0; j < 3; j++) begin : correlation_
        assign s[j] = $signed(correlation[11*j +: 11]);
    end

    always_ff @(posedge clk) begin
        bias_rising  <= -(16'(s[2]) <<< 1);
        bias_falling <= 16'(s[2]) <<< 1;
    end

    // isi(p) = s1 b(k-1) + s2 b(k-2) + s3 b(k-3) with b = 2u - 1 from p = 4 u1 + 2 u2 + u3,
    // and isi(7 - p) = -isi(p)
    for (genvar p = 4; p < 8; p++) begin : past
        logic [11:0] sum;

        assign sum = 12'(s[0]) + ((p & 2) != 0 ? 12'(s[1]) : -12'(s[1]))
                   + ((p & 1) != 0 ? 12'(s[2]) : -12'(s[2]));

        always_ff @(posedge clk) begin
            isi[p]     <= sum;
            isi[7 - p] <= -sum;
        end
    end

    // --------------------------------------------------------------------------
    // Code capture
    // --------------------------------------------------------------------------

    // Code i of the block (symbol B n - 16 + i) lies in word (i + 16) / 32 of
    // the broadcast, which shows word c of the block in phase c. The register
    // shifts one code a cycle, so code i is loaded into place i - c and reaches
    // place 0 in phase i + 1, when trellis step i reads places 0 to 3. A place
    // at a word boundary is loaded twice, by words c and c + 1.
    function automatic int loader(int place, int which);
        int found;
        found = 0;
        for (int c = 0; c < SPAN; c++) begin
            int i;
            i = place + c;
            if (i < CODES && (i + PRE_RUN) / 32 == c) begin
                if (found == which) return c;
                found++;
            end
        end
        return -1;
    endfunction

    logic [HELD-1:0][2:0] codes, loaded;
    logic [SPAN-1:0]      load;

    for (genvar c = 0; c < SPAN; c++) begin : word_phase
        if (c == 0) begin : at_start
            assign load[c] = start;
        end else begin : later
            assign load[c] = !start && phase_held == PHASE_BITS'(c);
        end
    end

    for (genvar place = 0; place < HELD; place++) begin : place_
        localparam int EARLY = loader(place, 0);
        localparam int LATE  = loader(place, 1);

        logic [2:0] shifted;

        if (place + 1 < HELD) begin : inner
            assign shifted = codes[place + 1];
        end else begin : last
            assign shifted = '0;
        end

        if (LATE >= 0) begin : twice
            assign loaded[place] = load[LATE]  ? word[3 * ((place + LATE + PRE_RUN) % 32) +: 3]
                                 : load[EARLY] ? word[3 * ((place + EARLY + PRE_RUN) % 32) +: 3]
                                 : shifted;
        end else if (EARLY >= 0) begin : once
            assign loaded[place] = load[EARLY] ? word[3 * ((place + EARLY + PRE_RUN) % 32) +: 3]
                                 : shifted;
        end else begin : never
            assign loaded[place] = shifted;
        end
    end

    always_ff @(posedge clk)
        codes <= loaded;

    // --------------------------------------------------------------------------
    // Matched filter
    // --------------------------------------------------------------------------

    // rising[p] = z - isi(p) is the branch of b = +1 from state p, and isi(p)
    // alone that of b = -1, both in units of 1/8 r^2 (z in 1/16 r h units).
    logic signed [12:0]     z;
    logic [7:0][12:0]       rising;

    always_comb begin
        z = '0;
        for (int j = 0; j < 4; j++)
            z = z + 13'(h[j] * $signed({1'b0, codes[j], 1'b1} - 5'sd8));
    end

    for (genvar p = 0; p < 8; p++) begin : branch
        always_ff @(posedge clk)
            rising[p] <= z - 13'($signed(isi[p]));
    end

    // --------------------------------------------------------------------------
    // Add, compare, select
    // --------------------------------------------------------------------------

    // States q and 4 + q share the predecessors 2q (b(k-3) = -1) and 2q + 1.
    // The high predecessor wins when its candidate is strictly ahead, which the
    // sign of high - low - 1 + bias gives exactly while differences stay below
    // 2^15 (metric_bound of the Python decoder).
    logic [7:0][15:0] metrics, entering, stepped;
    logic [7:0]       row;
    logic             equal_start;

    assign equal_start = (phase == PHASE_BITS'(FORWARD))
                      || (first_block && phase == PHASE_BITS'(FORWARD + PRE_RUN));
    assign entering    = equal_start ? '0 : metrics;

    for (genvar q = 0; q < 4; q++) begin : butterfly
        logic [15:0] high, low, ahead, gap_rising, gap_falling;
        logic        take_rising, take_falling;

        assign high         = entering[2*q+1];
        assign low          = entering[2*q];
        assign ahead        = high + ~low;
        assign gap_rising   = ahead + bias_rising;
        assign gap_falling  = ahead + bias_falling;
        assign take_rising  = ~gap_rising[15];
        assign take_falling = ~gap_falling[15];

        assign stepped[4+q] = (take_rising ? high : low)
                            + 16'($signed(take_rising ? rising[2*q+1] : rising[2*q]));
        assign stepped[q]   = (take_falling ? high : low)
                            + 16'($signed(take_falling ? isi[2*q+1] : isi[2*q]));
        assign row[4+q]     = take_rising;
        assign row[q]       = take_falling;
    end

    always_ff @(posedge clk)
        metrics <= stepped;

    // --------------------------------------------------------------------------
    // Register exchange
    // --------------------------------------------------------------------------

    // A state's register holds its path's decisions, b(k-3) in bit 0 back to
    // b(k-25) in the top bit, since the state index holds the newest three
    // symbols. The registers are not cleared when a block starts, because
    // every bit that reaches a decision of the block is written after its
    // metrics start equal.
    logic [7:0][SURVIVOR-1:0] survivors, exchanged;
    logic [7:0]               oldest;

    for (genvar p = 0; p < 8; p++) begin : exchange
        localparam int LOW = (p & 3) << 1;

        assign exchanged[p] = {row[p] ? survivors[LOW+1][SURVIVOR-2:0] : survivors[LOW][SURVIVOR-2:0],
                               row[p]};
        assign oldest[p]    = survivors[p][SURVIVOR-1];
    end

    always_ff @(posedge clk)
        survivors <= exchanged;

    // --------------------------------------------------------------------------
    // Best state
    // --------------------------------------------------------------------------

    // The tree reads the registered metrics, so in phase p it ranks the states
    // after step p - FORWARD - 1 and reads b(k-25) of the same step's
    // registers. The higher state wins a match only when strictly ahead, so
    // the tree picks the lowest index among equal metrics.
    logic [2:0]  leader [15];
    logic [15:0] lead   [15];
    logic        decision;

    for (genvar s_ = 0; s_ < 8; s_++) begin : entry
        assign leader[s_] = 3'(s_);
        assign lead[s_]   = metrics[s_];
    end

    for (genvar n = 0; n < 7; n++) begin : match
        logic [15:0] gap;

        assign gap         = lead[2*n+1] + ~lead[2*n];
        assign leader[8+n] = ~gap[15] ? leader[2*n+1] : leader[2*n];
        assign lead[8+n]   = ~gap[15] ? lead[2*n+1] : lead[2*n];
    end

    assign decision = oldest[leader[14]];

    // --------------------------------------------------------------------------
    // Decisions and hand-out
    // --------------------------------------------------------------------------

    // Symbol j of the block is decided in phase DECIDING + j and shifts down
    // one place a cycle from the top, so in hand-out cycle w it sits at place
    // j - w. A unit hands out in the WORDS bus cycles that belong to its block
    // and passes every other word on, so an OR merges its words into the bus.
    // PERIOD and the phase counter's range are multiples of WORDS, so the low
    // phase bits count the words across the wrap to phase 0.
    logic [KEPT-1:0]        decided;
    logic [WORDS-1:0][31:0] words;

    for (genvar w = 0; w < WORDS; w++) begin : hand_out
        assign words[w] = decided[31*w +: 32];
    end

    always_ff @(posedge clk)
        decided <= {decision, decided[KEPT-1:1]};

    logic [31:0] own;

    assign own = handing ? words[(WORDS > 1) ? $clog2(WORDS)'(phase - PHASE_BITS'(HAND_OUT)) : 0] : '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) bus_out <= '0;
        else        bus_out <= bus_in | {handing, own};

endmodule
