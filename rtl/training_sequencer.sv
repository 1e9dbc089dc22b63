// ==============================================================================
// training_sequencer.sv    training states, time-outs and failure codes
// ==============================================================================

module training_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        train_enable,
    input  logic        trim_override,
    input  logic [19:0] timeout_comparators,
    input  logic [19:0] timeout_ctle,
    input  logic [19:0] timeout_align,
    input  logic [19:0] timeout_estimate,
    input  logic [19:0] timeout_decode,
    input  logic        comparators_done,
    input  logic        comparators_failed,
    input  logic        ctle_done,
    input  logic        ctle_failed,
    input  logic        aligned,
    input  logic        clear,
    input  logic        estimated,
    input  logic        bits_valid,
    output logic [2:0]  state,
    output logic        done,
    output logic        failed,
    output logic [3:0]  failure_code,
    output logic        run_comparators,
    output logic        run_ctle,
    output logic        run_estimator,
    output logic        decoder_enable,
    output logic        cal_en,
    output logic        idle_request
);

    // ------------------------------------------------------------------------------
    // States and failure codes
    // ------------------------------------------------------------------------------

    localparam logic [2:0] S_IDLE        = 3'd0;
    localparam logic [2:0] S_COMPARATORS = 3'd1;
    localparam logic [2:0] S_CTLE        = 3'd2;
    localparam logic [2:0] S_ALIGN       = 3'd3;
    localparam logic [2:0] S_ESTIMATE    = 3'd4;
    localparam logic [2:0] S_DECODE      = 3'd5;
    localparam logic [2:0] S_DONE        = 3'd6;
    localparam logic [2:0] S_FAILED      = 3'd7;

    localparam logic [3:0] F_NONE                = 4'd0;
    localparam logic [3:0] F_COMPARATOR_RANGE    = 4'd1;
    localparam logic [3:0] F_COMPARATOR_TIMEOUT  = 4'd2;
    localparam logic [3:0] F_CTLE_RANGE          = 4'd3;
    localparam logic [3:0] F_CTLE_TIMEOUT        = 4'd4;
    localparam logic [3:0] F_ALIGN_NO_PEAK       = 4'd5;
    localparam logic [3:0] F_ALIGN_TIMEOUT       = 4'd6;
    localparam logic [3:0] F_ESTIMATE_TIMEOUT    = 4'd7;
    localparam logic [3:0] F_DECODE_TIMEOUT      = 4'd8;

    logic [19:0] timer;
    logic [19:0] limit;
    logic        expired;

    always_comb
        case (state)
            S_COMPARATORS: limit = timeout_comparators;
            S_CTLE:        limit = timeout_ctle;
            S_ALIGN:       limit = timeout_align;
            S_ESTIMATE:    limit = timeout_estimate;
            S_DECODE:      limit = timeout_decode;
            default:       limit = '1;
        endcase

    assign expired = timer >= limit;

    // ------------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------------
    // The far end idles from reset through both trim searches, and again after
    // a failure, so that a failed lane sends nothing into a half-trained receiver.

    assign done            = state == S_DONE;
    assign failed          = state == S_FAILED;
    assign run_comparators = state == S_COMPARATORS;
    assign run_ctle        = state == S_CTLE;
    assign run_estimator   = state == S_ALIGN || state == S_ESTIMATE || state == S_DECODE || state == S_DONE;
    assign decoder_enable  = state == S_DECODE || state == S_DONE;
    assign cal_en          = state == S_COMPARATORS;
    assign idle_request    = state == S_IDLE || state == S_COMPARATORS || state == S_CTLE || state == S_FAILED;

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    logic [2:0] next;
    logic [3:0] code;

    always_comb begin
        next = state;
        code = F_NONE;
        case (state)
            S_IDLE:
                next = trim_override ? S_ALIGN : S_COMPARATORS;
            S_COMPARATORS:
                if (comparators_failed)        code = F_COMPARATOR_RANGE;
                else if (comparators_done)     next = S_CTLE;
                else if (expired)              code = F_COMPARATOR_TIMEOUT;
            S_CTLE:
                if (ctle_failed)               code = F_CTLE_RANGE;
                else if (ctle_done)            next = S_ALIGN;
                else if (expired)              code = F_CTLE_TIMEOUT;
            S_ALIGN:
                if (aligned && !clear)         code = F_ALIGN_NO_PEAK;
                else if (aligned)              next = S_ESTIMATE;
                else if (expired)              code = F_ALIGN_TIMEOUT;
            S_ESTIMATE:
                if (estimated)                 next = S_DECODE;
                else if (expired)              code = F_ESTIMATE_TIMEOUT;
            S_DECODE:
                if (bits_valid)                next = S_DONE;
                else if (expired)              code = F_DECODE_TIMEOUT;
            default: ;
        endcase
        if (code != F_NONE)
            next = S_FAILED;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= S_IDLE;
            failure_code <= F_NONE;
            timer        <= '0;
        end else if (!train_enable) begin
            state <= S_IDLE;
            timer <= '0;
        end else begin
            state <= next;
            if (state == S_IDLE)
                failure_code <= F_NONE;
            else if (code != F_NONE)
                failure_code <= code;
            if (next != state)
                timer <= '0;
            else if (timer != '1)
                timer <= timer + 20'd1;
        end

endmodule
