// ==============================================================================
// viterbi_decoder.sv    block-parallel 8-state Viterbi decoder
// ==============================================================================

module viterbi_decoder #(
    parameter int BLOCK = 64,
    parameter int STEPS = 1,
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

    localparam int PRE_RUN = 16;
    localparam int TOTAL   = PRE_RUN + BLOCK + 25;
    localparam int CYCLES  = (TOTAL + STEPS - 1) / STEPS;
    localparam int CODES   = CYCLES * STEPS + 3;
    localparam int SLOTS   = BLOCK / 32;
    localparam int SPAN    = (BLOCK + 27) / 32 + 2;
    localparam int LEAD    = SPAN - 2;
    localparam int ENGINES = (CYCLES + SLOTS) / SLOTS;

    // --------------------------------------------------------------------------
    // Tap products
    // --------------------------------------------------------------------------

    // Taps are static while enabled, so every product is formed once here and
    // the engines only select them.
    logic signed [7:0]      h [4];
    logic signed [16:0]     s1, s2, s3;
    logic [3:0][7:0]        taps_held;
    logic [3:0][7:0][11:0]  products;
    logic [7:0][17:0]       isi, isi_negated;
    logic [20:0]            bias_rising, bias_falling;

    always_comb begin
        for (int j = 0; j < 4; j++) h[j] = $signed(taps_held[j]);
        s1 = 17'(h[0] * h[1]) + 17'(h[1] * h[2]) + 17'(h[2] * h[3]);
        s2 = 17'(h[0] * h[2]) + 17'(h[1] * h[3]);
        s3 = 17'(h[0] * h[3]);
    end

    always_ff @(posedge clk) begin
        taps_held    <= taps;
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
    // Stream and block starts
    // --------------------------------------------------------------------------

    // A block starts once the word with its last look-ahead code arrives.
    logic                          running;
    logic [SPAN-2:0][95:0]         held;
    logic [SPAN-1:0][31:0][2:0]    recent;
    logic [CODES-1:0][2:0]         block_codes;
    logic [$clog2(LEAD+1)-1:0]     warm;
    logic [$clog2(SLOTS)-1:0]      slot;
    logic [$clog2(ENGINES)-1:0]    turn;
    logic                          started, start;

    assign running = enable && word_valid;
    assign start   = running && (warm == LEAD) && (slot == '0);
    assign recent  = {word, held};

    for (genvar i = 0; i < CODES; i++) begin : pick
        if (PRE_RUN + i < 32 * SPAN) begin : present
            assign block_codes[i] = recent[(PRE_RUN + i) / 32][(PRE_RUN + i) % 32];
        end else begin : absent
            assign block_codes[i] = 3'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held    <= '0;
            warm    <= '0;
            slot    <= '0;
            turn    <= '0;
            started <= 1'b0;
        end else if (!enable) begin
            held    <= '0;
            warm    <= '0;
            slot    <= '0;
            turn    <= '0;
            started <= 1'b0;
        end else if (word_valid) begin
            held <= {word, held[SPAN-2:1]};
            if (warm != LEAD) warm <= warm + 1'b1;
            else              slot <= (slot == SLOTS - 1) ? '0 : slot + 1'b1;
            if (start) begin
                started <= 1'b1;
                turn    <= (turn == ENGINES - 1) ? '0 : turn + 1'b1;
            end
        end

    // --------------------------------------------------------------------------
    // Engines
    // --------------------------------------------------------------------------

    logic [ENGINES-1:0]       loads, engine_valid;
    logic [ENGINES-1:0][31:0] engine_word;

    always_comb
        for (int e = 0; e < ENGINES; e++) loads[e] = start && (turn == e);

    viterbi_engine #(.BLOCK(BLOCK), .STEPS(STEPS), .TRACE(TRACE), .CODES(CODES)) engine [ENGINES-1:0] (
        .clk          (clk),
        .rst_n        (rst_n),
        .clear        (!enable),
        .load         (loads),
        .first        (!started),
        .codes        (block_codes),
        .products     (products),
        .isi          (isi),
        .isi_negated  (isi_negated),
        .bias_rising  (bias_rising),
        .bias_falling (bias_falling),
        .word_valid   (engine_valid),
        .word         (engine_word)
    );

    // --------------------------------------------------------------------------
    // Output
    // --------------------------------------------------------------------------

    logic [31:0] merged;

    always_comb begin
        merged = '0;
        for (int e = 0; e < ENGINES; e++)
            merged = merged | (engine_word[e] & {32{engine_valid[e]}});
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bits_valid <= 1'b0;
            bits       <= '0;
        end else begin
            bits_valid <= |engine_valid;
            bits       <= merged;
        end

endmodule
