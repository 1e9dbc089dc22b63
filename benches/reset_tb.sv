// ==============================================================================
// reset_tb.sv    unknown-output test of lane_logic through reset
// ==============================================================================

`timescale 1ps / 1ps

module reset_tb;

    localparam int WORD_PERIOD   = 1000;
    localparam int RESET_WORDS   = 10;
    localparam int RUN_WORDS     = 3000;
    localparam int SEARCH_WORDS  = 40;
    localparam int REGISTERS     = 20;

    logic         clk1 = 1'b0;
    logic         rst_n = 1'b0;
    logic [47:0]  word16 = '0;
    logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]   paddr = '0;
    logic [31:0]  pwdata = '0;

    logic         cal_en, idle_request, bits_valid, train_done, train_failed, clk_logic;
    logic         pready, pslverr;
    logic [2:0]   cal_sel, train_state;
    logic [1:0]   span;
    logic [167:0] comparator_trim;
    logic [4:0]   ctle_trim;
    logic [31:0]  bits, prdata;
    logic [3:0]   failure_code;

    lane_logic dut (.*);

    always #(WORD_PERIOD / 2) clk1 = ~clk1;

    // every 3-bit code is a valid flash code
    integer seed = 7;
    always @(negedge clk1)
        word16 <= {$random(seed), $random(seed)};

    // ------------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------------

    integer unknown = 0;
    integer checked = 0;
    logic   watching = 1'b0;

    wire [260:0] outputs = {cal_en, cal_sel, span, comparator_trim, ctle_trim, idle_request,
                            bits_valid, bits, train_done, train_failed, failure_code, train_state,
                            clk_logic, pready, pslverr};

    task automatic count(input logic [260:0] value, input int width);
        for (int i = 0; i < width; i++) begin
            checked = checked + 1;
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                unknown = unknown + 1;
        end
    endtask

    always @(negedge clk1)
        if (watching)
            count(outputs, $bits(outputs));

    // ------------------------------------------------------------------------------
    // APB reads of every register
    // ------------------------------------------------------------------------------

    logic [7:0] addresses [REGISTERS] = '{8'h00, 8'h04, 8'h08, 8'h0C, 8'h10, 8'h14, 8'h18, 8'h1C,
                                          8'h20, 8'h24, 8'h28, 8'h2C, 8'h30, 8'h40, 8'h44, 8'h48,
                                          8'h4C, 8'h50, 8'h54, 8'h58};

    task automatic read_registers;
        for (int r = 0; r < REGISTERS; r++) begin
            @(negedge clk_logic);
            psel    = 1'b1;
            pwrite  = 1'b0;
            paddr   = addresses[r];
            @(negedge clk_logic);
            penable = 1'b1;
            @(negedge clk_logic);
            count({229'd0, prdata}, 32);
            psel    = 1'b0;
            penable = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------
    // Random codes make the first comparator search fail after about 70 words.
    // The power-on run reaches that failed state, and the second reset lands
    // in the middle of the comparator search, before any register read.

    task automatic reset_and_run(input int words, input logic reads);
        watching = 1'b0;
        rst_n    = 1'b0;
        repeat (RESET_WORDS) @(negedge clk1);
        rst_n = 1'b1;
        @(negedge clk1);
        watching = 1'b1;
        if (reads)
            read_registers();
        repeat (words) @(negedge clk1);
    endtask

    initial begin
        reset_and_run(RUN_WORDS, 1'b1);
        if (!train_failed)
            $display("power-on run ended in state %0d, not in the failed state", train_state);
        reset_and_run(SEARCH_WORDS, 1'b0);
        if (train_state != 3'd1)
            $display("second reset came in state %0d, not in the comparator search", train_state);
        reset_and_run(RUN_WORDS, 1'b1);

        $display("unknown_outputs = %0d", unknown);
        $display("checked_outputs = %0d", checked);
        $display("reset bench finished");
        $finish;
    end

endmodule
