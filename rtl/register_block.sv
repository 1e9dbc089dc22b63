// ==============================================================================
// register_block.sv    APB registers of the lane logic
// ==============================================================================

module register_block (
    input  logic         clk,
    input  logic         rst_n,

    // APB slave
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    // control
    output logic         train_enable,
    output logic         trim_override,
    output logic         counter_clear,
    output logic [1:0]   span,
    output logic [19:0]  timeout_comparators,
    output logic [19:0]  timeout_ctle,
    output logic [19:0]  timeout_align,
    output logic [19:0]  timeout_estimate,
    output logic [19:0]  timeout_decode,
    output logic [167:0] override_comparator_trim,
    output logic [4:0]   override_ctle_trim,

    // status
    input  logic         done,
    input  logic         failed,
    input  logic         idle_request,
    input  logic         locked,
    input  logic [2:0]   state,
    input  logic [3:0]   failure_code,
    input  logic [2:0]   failed_comparator,
    input  logic [1:0]   failed_slice,
    input  logic [6:0]   lag,
    input  logic [10:0]  peak_correlation,
    input  logic [167:0] comparator_trim,
    input  logic [4:0]   ctle_trim,
    input  logic [31:0]  taps_q,
    input  logic [31:0]  prbs_errors,
    input  logic [31:0]  prbs_bits
);

    // ------------------------------------------------------------------------------
    // Map
    // ------------------------------------------------------------------------------

    localparam logic [7:0] A_CONTROL             = 8'h00;
    localparam logic [7:0] A_STATUS              = 8'h04;
    localparam logic [7:0] A_SPAN                = 8'h08;
    localparam logic [7:0] A_ALIGNMENT           = 8'h0C;
    localparam logic [7:0] A_TIMEOUT_COMPARATORS = 8'h10;
    localparam logic [7:0] A_TIMEOUT_CTLE        = 8'h14;
    localparam logic [7:0] A_TIMEOUT_ALIGN       = 8'h18;
    localparam logic [7:0] A_TIMEOUT_ESTIMATE    = 8'h1C;
    localparam logic [7:0] A_TIMEOUT_DECODE      = 8'h20;
    localparam logic [7:0] A_CTLE_TRIM           = 8'h24;
    localparam logic [7:0] A_TAPS                = 8'h28;
    localparam logic [7:0] A_PRBS_ERRORS         = 8'h2C;
    localparam logic [7:0] A_PRBS_BITS           = 8'h30;
    localparam logic [7:0] A_COMPARATOR_TRIM     = 8'h40;    // comparator k at 0x40 + 4 (k - 1)

    localparam logic [19:0] RESET_TIMEOUT_COMPARATORS = 20'd2048;
    localparam logic [19:0] RESET_TIMEOUT_CTLE        = 20'd256;
    localparam logic [19:0] RESET_TIMEOUT_ALIGN       = 20'd4096;
    localparam logic [19:0] RESET_TIMEOUT_ESTIMATE    = 20'd8192;
    localparam logic [19:0] RESET_TIMEOUT_DECODE      = 20'd1024;

    logic [7:0]  address;
    logic        write;
    logic        mapped;
    logic        trim_address;
    logic [2:0]  trim_index;

    assign address      = {paddr[7:2], 2'b00};
    assign write        = psel && penable && pwrite;
    assign trim_address = address >= A_COMPARATOR_TRIM && address <= A_COMPARATOR_TRIM + 8'h18;
    assign trim_index   = 3'((address - A_COMPARATOR_TRIM) >> 2);
    assign mapped       = address <= A_PRBS_BITS || trim_address;
    assign pready       = 1'b1;
    assign pslverr      = psel && penable && !mapped;

    // ------------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            train_enable             <= 1'b1;
            trim_override            <= 1'b0;
            counter_clear            <= 1'b0;
            span                     <= 2'd2;
            timeout_comparators      <= RESET_TIMEOUT_COMPARATORS;
            timeout_ctle             <= RESET_TIMEOUT_CTLE;
            timeout_align            <= RESET_TIMEOUT_ALIGN;
            timeout_estimate         <= RESET_TIMEOUT_ESTIMATE;
            timeout_decode           <= RESET_TIMEOUT_DECODE;
            override_comparator_trim <= '0;
            override_ctle_trim       <= '0;
        end else begin
            counter_clear <= write && address == A_CONTROL && pwdata[2];
            if (write)
                case (address)
                    A_CONTROL: begin
                        train_enable  <= pwdata[0];
                        trim_override <= pwdata[1];
                    end
                    A_SPAN:                span                <= pwdata[1:0];
                    A_TIMEOUT_COMPARATORS: timeout_comparators <= pwdata[19:0];
                    A_TIMEOUT_CTLE:        timeout_ctle        <= pwdata[19:0];
                    A_TIMEOUT_ALIGN:       timeout_align       <= pwdata[19:0];
                    A_TIMEOUT_ESTIMATE:    timeout_estimate    <= pwdata[19:0];
                    A_TIMEOUT_DECODE:      timeout_decode      <= pwdata[19:0];
                    A_CTLE_TRIM:           override_ctle_trim  <= pwdata[4:0];
                    default:
                        if (trim_address)
                            for (int s = 0; s < 4; s++)
                                override_comparator_trim[(s * 7 + trim_index) * 6 +: 6] <= pwdata[6 * s +: 6];
                endcase
        end

    // ------------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------------
    // Trim registers read the trim in use, which is the written value only
    // while trim_override is set.

    always_comb begin
        prdata = '0;
        if (psel)
            case (address)
                A_CONTROL:             prdata = {30'd0, trim_override, train_enable};
                A_STATUS:              prdata = {14'd0, failed_slice, 1'b0, failed_comparator,
                                                 failure_code, 1'b0, state, locked, idle_request,
                                                 failed, done};
                A_SPAN:                prdata = {30'd0, span};
                A_ALIGNMENT:           prdata = {5'd0, peak_correlation, 9'd0, lag};
                A_TIMEOUT_COMPARATORS: prdata = {12'd0, timeout_comparators};
                A_TIMEOUT_CTLE:        prdata = {12'd0, timeout_ctle};
                A_TIMEOUT_ALIGN:       prdata = {12'd0, timeout_align};
                A_TIMEOUT_ESTIMATE:    prdata = {12'd0, timeout_estimate};
                A_TIMEOUT_DECODE:      prdata = {12'd0, timeout_decode};
                A_CTLE_TRIM:           prdata = {27'd0, ctle_trim};
                A_TAPS:                prdata = taps_q;
                A_PRBS_ERRORS:         prdata = prbs_errors;
                A_PRBS_BITS:           prdata = prbs_bits;
                default:
                    if (trim_address)
                        for (int s = 0; s < 4; s++)
                            prdata[6 * s +: 6] = comparator_trim[(s * 7 + trim_index) * 6 +: 6];
            endcase
    end

endmodule
