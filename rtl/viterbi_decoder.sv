// ==============================================================================
// viterbi_decoder.sv    8-state Viterbi decoder as a chain of units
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

    // Block n is dealt as word W n arrives, with its index modulo UNITS in the
    // token, and the chain shows it with word W n - 1. The units run on a
    // fixed schedule, so the stream may have no gaps.
    logic [95:0]          passing, broadcast;
    logic [SLOT_BITS-1:0] slot;
    logic [5:0]           index;
    logic                 started, chain_enable;
    logic                 token_valid, token_first;
    logic [5:0]           token_index;

    always_ff @(posedge clk) begin
        passing   <= word;
        broadcast <= passing;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slot         <= '0;
            index        <= '0;
            started      <= 1'b0;
            chain_enable <= 1'b0;
            token_valid  <= 1'b0;
            token_first  <= 1'b0;
            token_index  <= '0;
        end else begin
            chain_enable <= enable;
            token_valid  <= enable && word_valid && slot == '0;
            token_first  <= !started;
            token_index  <= index;
            if (!enable) begin
                slot    <= '0;
                index   <= '0;
                started <= 1'b0;
            end else if (word_valid) begin
                slot <= (slot == SLOT_BITS'(WORDS - 1)) ? '0 : slot + 1'b1;
                if (slot == SLOT_BITS'(WORDS - 1))
                    index <= (index == 6'(UNITS - 1)) ? '0 : index + 1'b1;
                if (slot == '0)
                    started <= 1'b1;
            end
        end

    // --------------------------------------------------------------------------
    // Chain
    // --------------------------------------------------------------------------

    // Link u feeds unit u, and the decisions of every unit leave unit
    // UNITS - 1 in block order.
    logic [UNITS:0]        link_enable, link_valid, link_first;
    logic [UNITS:0][5:0]   link_index;
    logic [UNITS:0][95:0]  link_word;
    logic [UNITS:0][27:0]  link_taps;
    logic [UNITS:0][32:0]  link_correlation, link_bus;

    // --------------------------------------------------------------------------
    // Half-cycle crossings
    // --------------------------------------------------------------------------

    // The units and these registers hang on two branches of the 500 MHz tree,
    // whose arrivals routing moves apart by up to about 0.55 ns at the slow
    // corner. Unit 0's inputs therefore leave on the falling edge, and unit
    // UNITS - 1's outputs are taken on the falling edge and then on the rising
    // one, so that each crossing keeps half a cycle of setup and of hold
    // against that skew with no hold buffers. The inputs keep their timing;
    // the decisions leave one cycle later. The falling-edge stages carry no
    // reset, so that they map to the library's falling-edge flip-flop.
    logic        launch_enable, launch_valid, launch_first;
    logic [5:0]  launch_index;
    logic [95:0] launch_word;
    logic [27:0] launch_taps;
    logic [32:0] launch_correlation, caught, decided;

    always_ff @(negedge clk) begin
        launch_enable      <= chain_enable;
        launch_valid       <= token_valid;
        launch_first       <= token_first;
        launch_index       <= token_index;
        launch_word        <= broadcast;
        launch_taps        <= held;
        launch_correlation <= correlation;
    end

    assign link_enable[0]      = launch_enable;
    assign link_valid[0]       = launch_valid;
    assign link_first[0]       = launch_first;
    assign link_index[0]       = launch_index;
    assign link_word[0]        = launch_word;
    assign link_taps[0]        = launch_taps;
    assign link_correlation[0] = launch_correlation;
    assign link_bus[0]         = '0;

    for (genvar u = 0; u < UNITS; u++) begin : unit
        viterbi_unit #(.BLOCK(BLOCK)) decoder (
            .clk             (clk),
            .rst_n           (rst_n),
            .enable_in       (link_enable[u]),
            .token_valid_in  (link_valid[u]),
            .token_first_in  (link_first[u]),
            .token_index_in  (link_index[u]),
            .word_in         (link_word[u]),
            .taps_in         (link_taps[u]),
            .correlation_in  (link_correlation[u]),
            .enable_out      (link_enable[u+1]),
            .token_valid_out (link_valid[u+1]),
            .token_first_out (link_first[u+1]),
            .token_index_out (link_index[u+1]),
            .word_out        (link_word[u+1]),
            .taps_out        (link_taps[u+1]),
            .correlation_out (link_correlation[u+1]),
            .bus_in          (link_bus[u]),
            .bus_out         (link_bus[u+1])
        );
    end

    always_ff @(negedge clk)
        caught <= link_bus[UNITS];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) decided <= '0;
        else        decided <= caught;

    assign bits_valid = decided[32];
    assign bits       = decided[31:0];

endmodule
