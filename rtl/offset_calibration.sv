// ==============================================================================
// offset_calibration.sv    comparator and CTLE offset trim search
// ==============================================================================

module offset_calibration #(
    parameter int SETTLE_CYCLES = 8,
    parameter int COUNT_CYCLES  = 8
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         run_comparators,
    input  logic         run_ctle,
    input  logic         word_valid,
    input  logic [95:0]  word,
    output logic [2:0]   cal_sel,
    output logic [167:0] comparator_trim,
    output logic [4:0]   ctle_trim,
    output logic         comparators_done,
    output logic         comparators_failed,
    output logic         ctle_done,
    output logic         ctle_failed,
    output logic [1:0]   failed_slice,
    output logic [2:0]   failed_comparator
);

    localparam int STEP_CYCLES = SETTLE_CYCLES + COUNT_CYCLES + 1;    // settle, count, decide
    localparam int TIMER_BITS  = $clog2(STEP_CYCLES + 1);
    localparam int CONVERSIONS = COUNT_CYCLES * 8;                    // of one slice in one step

    // comparator steps: both extremes, zero, then magnitude bits 4 to 0
    localparam logic [2:0] RAISED     = 3'd0;
    localparam logic [2:0] LOWERED    = 3'd1;
    localparam logic [2:0] CENTRED    = 3'd2;
    localparam logic [2:0] LAST_STEP  = 3'd7;

    // CTLE steps: zero, then magnitude bits 3 to 0
    localparam logic [2:0] CTLE_LAST  = 3'd4;

    // Trim codes are sign and magnitude. Comparator: trim_5 = 1 raises the
    // threshold. CTLE: trim_4 = 1 raises the held value.
    logic [5:0]  trim [4][7];
    logic [4:0]  ctle;
    logic [2:0]  level;
    logic [2:0]  step;
    logic [TIMER_BITS-1:0] timer;
    logic        running, started, finished, ctle_mode, fresh, decide;

    assign running   = run_comparators || run_ctle;
    assign fresh     = !started || ctle_mode != run_ctle;
    assign cal_sel   = run_comparators ? level : 3'd0;
    assign ctle_trim = ctle;

    always_comb
        for (int s = 0; s < 4; s++)
            for (int k = 0; k < 7; k++)
                comparator_trim[(s * 7 + k) * 6 +: 6] = trim[s][k];

    // ------------------------------------------------------------------------------
    // Conversion sums
    // ------------------------------------------------------------------------------
    // Slice s holds codes s, s + 4, ... of the word. A comparator search sums
    // the slice's codes, and the CTLE search counts codes of 4 and above.

    logic [5:0] word_sum [4];
    logic [8:0] total [4];

    always_comb
        for (int s = 0; s < 4; s++) begin
            word_sum[s] = '0;
            for (int m = 0; m < 8; m++)
                word_sum[s] = word_sum[s] + (run_ctle ? 6'(word[(4 * m + s) * 3 + 2])
                                                      : 6'(word[(4 * m + s) * 3 +: 3]));
        end

    assign decide = running && !fresh && !finished && word_valid
                    && timer == TIMER_BITS'(STEP_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer <= '0;
            for (int s = 0; s < 4; s++)
                total[s] <= '0;
        end else if (!running || fresh || finished) begin
            timer <= '0;
            for (int s = 0; s < 4; s++)
                total[s] <= '0;
        end else if (word_valid) begin
            if (timer == TIMER_BITS'(STEP_CYCLES - 1)) begin
                timer <= '0;
                for (int s = 0; s < 4; s++)
                    total[s] <= '0;
            end else begin
                timer <= timer + 1'b1;
                if (timer >= TIMER_BITS'(SETTLE_CYCLES))
                    for (int s = 0; s < 4; s++)
                        total[s] <= total[s] + 9'(word_sum[s]);
            end
        end

    // ------------------------------------------------------------------------------
    // Readings
    // ------------------------------------------------------------------------------
    // A comparator's own decision is taken from the step in its slice's code
    // sum between its two extreme trims, never from the code against k, so that
    // a neighbour whose offset crosses a whole LSB cannot pose as a toggle.
    // Every later step reads high when its sum passes the mean of the two.

    logic [8:0]  raised_sum [4];
    logic [9:0]  midpoint [4];
    logic [3:0]  high;
    logic [3:0]  no_step;
    logic [3:0]  direction;
    logic [10:0] lane_count;
    logic        lane_high;

    always_comb
        for (int s = 0; s < 4; s++) begin
            high[s]    = {total[s], 1'b0} > midpoint[s];
            no_step[s] = total[s] < raised_sum[s] + 9'(CONVERSIONS / 2);
        end

    assign lane_count = 11'(total[0]) + 11'(total[1]) + 11'(total[2]) + 11'(total[3]);
    assign lane_high  = lane_count > 11'(2 * CONVERSIONS);

    // ------------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------------
    // The zero step picks the sign. Each later step tries the next magnitude
    // bit and keeps it while the reading has not changed since the zero step.
    // A magnitude that ends at full scale never toggled.

    logic [4:0] bit_mask;
    logic [4:0] next_mask;
    logic [5:0] kept [4];
    logic [5:0] trial [4];
    logic [3:0] slice_failed;
    logic [4:0] ctle_kept;

    assign bit_mask  = run_ctle ? ((step == 0) ? 5'd0 : 5'(5'd16 >> step))
                                : ((step <= CENTRED) ? 5'd0 : 5'(6'd32 >> (step - CENTRED)));
    assign next_mask = run_ctle ? ((step == CTLE_LAST) ? 5'd0 : 5'(5'd8 >> step))
                                : ((step < CENTRED || step == LAST_STEP) ? 5'd0
                                                                          : 5'(5'd16 >> (step - CENTRED)));

    always_comb
        for (int s = 0; s < 4; s++) begin
            kept[s] = trim[s][level - 1];
            if (step == CENTRED)
                kept[s] = {high[s], 5'd0};
            else if (step > CENTRED && high[s] != direction[s])
                kept[s] = {kept[s][5], kept[s][4:0] & ~bit_mask};
            case (step)
                RAISED:  trial[s] = 6'b011111;
                LOWERED: trial[s] = 6'b000000;
                default: trial[s] = kept[s] | {1'b0, next_mask};
            endcase
        end

    always_comb
        for (int s = 0; s < 4; s++)
            slice_failed[s] = (step == LOWERED && no_step[s])
                              || (step == LAST_STEP && high[s] == direction[s] && kept[s][4:0] == 5'h1F);

    always_comb begin
        ctle_kept = ctle;
        if (step == 0)
            ctle_kept = {!lane_high, 4'd0};
        else if (lane_high != direction[0])
            ctle_kept = {ctle[4], ctle[3:0] & ~bit_mask[3:0]};
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int s = 0; s < 4; s++) begin
                for (int k = 0; k < 7; k++)
                    trim[s][k] <= '0;
                raised_sum[s] <= '0;
                midpoint[s]   <= '0;
            end
            ctle               <= '0;
            level              <= 3'd1;
            step               <= '0;
            direction          <= '0;
            started            <= 1'b0;
            ctle_mode          <= 1'b0;
            finished           <= 1'b0;
            comparators_done   <= 1'b0;
            comparators_failed <= 1'b0;
            ctle_done          <= 1'b0;
            ctle_failed        <= 1'b0;
            failed_slice       <= '0;
            failed_comparator  <= '0;
        end else if (!running) begin
            started  <= 1'b0;
            finished <= 1'b0;
        end else if (fresh) begin

            // new search, first comparator raised to full scale
            started   <= 1'b1;
            ctle_mode <= run_ctle;
            finished  <= 1'b0;
            level     <= 3'd1;
            step      <= '0;
            if (run_comparators) begin
                for (int s = 0; s < 4; s++) begin
                    for (int k = 0; k < 7; k++)
                        trim[s][k] <= '0;
                    trim[s][0] <= 6'b111111;
                end
                comparators_done   <= 1'b0;
                comparators_failed <= 1'b0;
            end else begin
                ctle        <= '0;
                ctle_done   <= 1'b0;
                ctle_failed <= 1'b0;
            end

        end else if (decide && run_comparators) begin
            for (int s = 0; s < 4; s++) begin
                trim[s][level - 1] <= trial[s];
                if (step == RAISED)
                    raised_sum[s] <= total[s];
                if (step == LOWERED)
                    midpoint[s] <= 10'(raised_sum[s]) + 10'(total[s]);
                if (step == CENTRED)
                    direction[s] <= high[s];
            end

            if (|slice_failed) begin
                finished           <= 1'b1;
                comparators_failed <= 1'b1;
                failed_comparator  <= level;
                for (int s = 3; s >= 0; s--)
                    if (slice_failed[s])
                        failed_slice <= 2'(s);
            end else if (step != LAST_STEP)
                step <= step + 1'b1;
            else if (level == 3'd7) begin
                finished         <= 1'b1;
                comparators_done <= 1'b1;
            end else begin
                level <= level + 1'b1;
                step  <= '0;
                for (int s = 0; s < 4; s++)
                    trim[s][level] <= 6'b111111;
            end

        end else if (decide && run_ctle) begin
            ctle <= ctle_kept | next_mask;
            if (step == 0)
                direction[0] <= lane_high;

            if (step != CTLE_LAST)
                step <= step + 1'b1;
            else begin
                finished <= 1'b1;
                if (lane_high == direction[0] && ctle_kept[3:0] == 4'hF)
                    ctle_failed <= 1'b1;
                else
                    ctle_done <= 1'b1;
            end
        end

endmodule
