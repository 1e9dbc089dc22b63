// ==============================================================================
// viterbi_decoder.sv    8-state Viterbi decoder of whole-block units
// ==============================================================================

module viterbi_decoder #(
    parameter int BLOCK = 128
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
    localparam int STEPS      = PRE_RUN + BLOCK + LOOK_AHEAD;
    localparam int CODES      = STEPS + 3;
    localparam int WORDS      = BLOCK / 32;
    localparam int UNITS      = (CODES + WORDS - 1) / WORDS;
    localparam int SLOT_BITS  = (WORDS > 1) ? $clog2(WORDS) : 1;

    // --------------------------------------------------------------------------
    // Tap format
    // --------------------------------------------------------------------------

    // The units take h0 saturated to 0..127 and h1 to h3 to -64..63, in units
    // of r / 16, and the autocorrelation rounded to units of 1/8 r^2. This
    // format bounds every compare below 2^15, so 16-bit metrics decide exactly.
    function automatic logic [6:0] main_cursor(input logic signed [7:0] tap);
        return (tap < 0) ? 7'd0 : tap[6:0];
    endfunction

    function automatic logic [6:0] post_cursor(input logic signed [7:0] tap);
        if (tap > 8'sd63)  return 7'd63;
        if (tap < -8'sd64) return 7'h40;
        return tap[6:0];
    endfunction

    logic [27:0]        held;
    logic signed [7:0]  h [4];
    logic signed [16:0] s [3];
    logic [32:0]        correlation;

    always_ff @(posedge clk) begin
        held[6:0] <= main_cursor(taps[7:0]);
        for (int j = 1; j < 4; j++)
            held[7*j +: 7] <= post_cursor(taps[8*j +: 8]);
    end

    assign h[0] = $signed({1'b0, held[6:0]});
    for (genvar j = 1; j < 4; j++) begin : unpack
        assign h[j] = 8'($signed(held[7*j +: 7]));
    end

    always_ff @(posedge clk) begin
        s[0] <= 17'(h[0] * h[1]) + 17'(h[1] * h[2]) + 17'(h[2] * h[3]);
        s[1] <= 17'(h[0] * h[2]) + 17'(h[1] * h[3]);
        s[2] <= 17'(h[0] * h[3]);
        for (int j = 0; j < 3; j++)
            correlation[11*j +: 11] <= 11'((s[j] + 17'sd16) >>> 5);
    end

    // --------------------------------------------------------------------------
    // Dealing blocks
    // --------------------------------------------------------------------------

    // Block n starts in unit n mod UNITS as word W n arrives, and the unit sees
    // the broadcast two cycles later, from word W n - 1 on. The units run on a
    // fixed schedule, so the stream may have no gaps.
    logic [95:0]          passing, broadcast;
    logic [SLOT_BITS-1:0] slot;
    logic [UNITS-1:0]     turn, start;
    logic                 started, first;

    always_ff @(posedge clk) begin
        passing   <= word;
        broadcast <= passing;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slot    <= '0;
            turn    <= UNITS'(1);
            started <= 1'b0;
            start   <= '0;
            first   <= 1'b0;
        end else if (!enable) begin
            slot    <= '0;
            turn    <= UNITS'(1);
            started <= 1'b0;
            start   <= '0;
            first   <= 1'b0;
        end else begin
            start <= (word_valid && slot == '0) ? turn : '0;
            first <= !started;
            if (word_valid) begin
                slot <= (slot == SLOT_BITS'(WORDS - 1)) ? '0 : slot + 1'b1;
                if (slot == SLOT_BITS'(WORDS - 1))
                    turn <= {turn[UNITS-2:0], turn[UNITS-1]};
                if (slot == '0)
                    started <= 1'b1;
            end
        end

    // --------------------------------------------------------------------------
    // Units
    // --------------------------------------------------------------------------

    logic [UNITS-1:0]       valid;
    logic [UNITS-1:0][31:0] decided;

    for (genvar u = 0; u < UNITS; u++) begin : unit
        viterbi_unit #(.BLOCK(BLOCK)) decoder (
            .clk         (clk),
            .rst_n       (rst_n),
            .enable      (enable),
            .start       (start[u]),
            .first       (first),
            .word        (broadcast),
            .taps        (held),
            .correlation (correlation),
            .bits_valid  (valid[u]),
            .bits        (decided[u])
        );
    end

    // --------------------------------------------------------------------------
    // Output
    // --------------------------------------------------------------------------

    // Units hand out in turn and drive zeros otherwise, so an OR merges them.
    logic [31:0] merged;

    always_comb begin
        merged = '0;
        for (int u = 0; u < UNITS; u++)
            merged = merged | decided[u];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bits_valid <= 1'b0;
            bits       <= '0;
        end else begin
            bits_valid <= |valid;
            bits       <= merged;
        end

endmodule
