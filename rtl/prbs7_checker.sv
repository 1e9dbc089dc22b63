// ==============================================================================
// prbs7_checker.sv    PRBS7 lock, error and bit counters
// ==============================================================================

module prbs7_checker #(
    parameter int SKIP_WORDS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        bits_valid,
    input  logic [31:0] bits,
    output logic        locked,
    output logic [31:0] errors,
    output logic [31:0] checked
);

    typedef enum logic [1:0] {SKIP, SEED, VERIFY, LOCKED} phase_t;

    phase_t      phase;
    logic [1:0]  skipped;
    logic        load, advance;
    logic [6:0]  seed;
    logic [31:0] expected;
    logic [5:0]  mismatches;

    // The count adds below bit 6 and carries into an increment made ahead
    logic [6:0]  low_sum;
    logic [25:0] high_up;

    assign locked  = (phase == LOCKED);
    assign low_sum = 7'(errors[5:0]) + 7'(mismatches);
    assign high_up = errors[31:6] + 26'd1;

    // seed from the newest seven bits, oldest in bit 6
    always_comb
        for (int j = 0; j < 7; j++)
            seed[6 - j] = bits[25 + j];

    always_comb begin
        mismatches = '0;
        for (int i = 0; i < 32; i++)
            mismatches = mismatches + 6'(bits[i] ^ expected[i]);
    end

    assign load    = enable && bits_valid && (phase == SEED || (phase == VERIFY && mismatches != 0));
    assign advance = enable && bits_valid && ((phase == VERIFY && mismatches == 0) || phase == LOCKED);

    prbs7_generator local_sequence (
        .clk        (clk),
        .rst_n      (rst_n),
        .load       (load),
        .load_state (seed),
        .advance    (advance),
        .slip       (1'b0),
        .bits       (expected)
    );

    // ------------------------------------------------------------------------------
    // Lock
    // ------------------------------------------------------------------------------
    // A word that disagrees with the sequence seeded from the word before it
    // seeds again, so an error in the seed cannot stay locked in.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase   <= SKIP;
            skipped <= '0;
        end else if (!enable) begin
            phase   <= SKIP;
            skipped <= '0;
        end else if (bits_valid)
            case (phase)
                SKIP:    if (skipped == 2'(SKIP_WORDS - 1)) phase <= SEED;
                         else skipped <= skipped + 2'd1;
                SEED:    phase <= VERIFY;
                VERIFY:  if (mismatches == 0) phase <= LOCKED;
                default: ;
            endcase

    // ------------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------------
    // Both saturate, so a long run reads full scale rather than wrapping.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            errors  <= '0;
            checked <= '0;
        end else if (clear) begin
            errors  <= '0;
            checked <= '0;
        end else if (advance && phase == LOCKED) begin
            errors  <= !low_sum[6]      ? {errors[31:6], low_sum[5:0]}
                     : (&errors[31:6]) ? 32'hFFFF_FFFF
                     :                   {high_up, low_sum[5:0]};
            checked <= (checked > 32'hFFFF_FFDF) ? 32'hFFFF_FFFF : checked + 32'd32;
        end

endmodule
