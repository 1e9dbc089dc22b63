// ==============================================================================
// channel_estimator.sv    PRBS7 alignment and LMS of h0 to h3
// ==============================================================================

module channel_estimator #(
    parameter int DETECT_WORDS   = 8,
    parameter int SETTLE_CYCLES  = 64,
    parameter int COARSE_UPDATES = 1024,
    parameter int FINE_UPDATES   = 2048
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               word_valid,
    input  logic [95:0]        word,
    output logic               aligned,
    output logic               clear,
    output logic [6:0]         lag,
    output logic signed [10:0] peak_correlation,
    output logic               estimated,
    output logic [31:0]        taps_q
);

    localparam int PERIOD       = 127;
    localparam int RESULTS      = 2 * PERIOD + 3;    // one scan, then 127 windows of four lags
    localparam int FRACTION     = 12;
    localparam int TAP_BITS     = FRACTION + 4;    // |h| < 8
    localparam int ERROR_BITS   = FRACTION + 7;    // |r - estimate| < 39
    localparam int COARSE_SHIFT = 5;
    localparam int FINE_SHIFT   = 9;

    typedef enum logic [2:0] {WAIT_DATA, SETTLE, CORRELATE, SEEK, ADAPT, DONE, NO_PEAK} phase_t;

    phase_t      phase;
    logic [95:0] codes;
    logic        codes_valid;
    logic [31:0] local_bits;
    logic        slip;

    // ------------------------------------------------------------------------------
    // Local sequence
    // ------------------------------------------------------------------------------

    assign codes       = word;
    assign codes_valid = word_valid && run;

    prbs7_generator local_sequence (
        .clk        (clk),
        .rst_n      (rst_n),
        .load       (1'b0),
        .load_state (7'h7F),
        .advance    (codes_valid),
        .slip       (slip),
        .bits       (local_bits)
    );

    function automatic logic signed [4:0] sample(input logic [2:0] code);
        return 5'(signed'({2'b00, code}) * 2 - 7);
    endfunction

    // ------------------------------------------------------------------------------
    // Activity detector
    // ------------------------------------------------------------------------------
    // Electrical idle gives codes 3 and 4 only. A word counts as data when at
    // least four of its codes lie beyond +-2 LSB.

    logic [5:0] outer_codes;
    logic [3:0] active_words;
    logic [6:0] settle_count;

    always_comb begin
        outer_codes = '0;
        for (int i = 0; i < 32; i++)
            outer_codes = outer_codes + 6'(codes[3 * i +: 3] <= 3'd1 || codes[3 * i +: 3] >= 3'd6);
    end

    // ------------------------------------------------------------------------------
    // Correlator
    // ------------------------------------------------------------------------------
    // One lag takes four words, 127 symbols with the last of the 128 masked,
    // so every lag sees exactly one whole period. The local sequence slips one
    // symbol after each lag.

    logic signed [9:0]  word_sum;
    logic signed [10:0] accumulator;
    logic signed [10:0] correlation;
    logic               correlation_valid;
    logic [1:0]         quarter;
    logic [8:0]         results;
    logic [8:0]         processed;
    logic [6:0]         lag_count;

    always_comb begin
        word_sum = '0;
        for (int i = 0; i < 32; i++)
            if (!(quarter == 2'd3 && i == 31))
                word_sum = word_sum + 10'(local_bits[i] ? sample(codes[3 * i +: 3])
                                                        : -sample(codes[3 * i +: 3]));
    end

    assign slip = codes_valid && ((phase == CORRELATE && quarter == 2'd3 && results != 9'(RESULTS))
                                  || (phase == SEEK && lag_count != lag));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            quarter           <= '0;
            accumulator       <= '0;
            correlation       <= '0;
            correlation_valid <= 1'b0;
            results           <= '0;
            lag_count         <= '0;
        end else begin
            correlation_valid <= 1'b0;
            if (phase != CORRELATE && phase != SEEK) begin
                quarter     <= '0;
                accumulator <= '0;
                results     <= '0;
                lag_count   <= '0;
            end else if (codes_valid && phase == CORRELATE && results != 9'(RESULTS)) begin
                quarter <= quarter + 2'd1;
                if (quarter == 2'd0)
                    accumulator <= 11'(word_sum);
                else if (quarter != 2'd3)
                    accumulator <= accumulator + 11'(word_sum);
                else begin
                    correlation       <= accumulator + 11'(word_sum);
                    correlation_valid <= 1'b1;
                    results           <= results + 9'd1;
                end
            end
            if (slip)
                lag_count <= (lag_count == 7'(PERIOD - 1)) ? '0 : lag_count + 7'd1;
        end

    // ------------------------------------------------------------------------------
    // Squarer
    // ------------------------------------------------------------------------------
    // Four multiplier bits a cycle, so each square is ready one cycle before
    // the next correlation arrives.

    logic [9:0]  magnitude;
    logic [11:0] multiplier;
    logic [19:0] square;
    logic [1:0]  digits;
    logic        square_valid;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            magnitude    <= '0;
            multiplier   <= '0;
            square       <= '0;
            digits       <= '0;
            square_valid <= 1'b0;
        end else begin
            square_valid <= 1'b0;
            if (correlation_valid) begin
                magnitude  <= 10'(correlation < 0 ? -correlation : correlation);
                multiplier <= 12'(correlation < 0 ? -correlation : correlation);
                square     <= '0;
                digits     <= 2'd3;
            end else if (digits != 0) begin
                square       <= {square[15:0], 4'b0000} + 20'(magnitude * multiplier[11:8]);
                multiplier   <= {multiplier[7:0], 4'b0000};
                digits       <= digits - 2'd1;
                square_valid <= digits == 2'd1;
            end
        end

    // ------------------------------------------------------------------------------
    // Peak and clear-peak test
    // ------------------------------------------------------------------------------
    // The first 127 results place h0 at the largest single correlation. The
    // next 130 give the energy of every four-lag window, and the window at h0
    // must hold more than four times the best window sharing no lag with it.

    logic [8:0]  squared;
    logic [6:0]  square_lag;
    logic [19:0] squares [3];
    logic [21:0] energy;
    logic [21:0] peak_energy;
    logic [21:0] rival_energy;
    logic [6:0]  window_start;
    logic [6:0]  distance;

    assign square_lag   = 7'(squared - 9'(PERIOD));
    assign energy       = 22'(square) + 22'(squares[0]) + 22'(squares[1]) + 22'(squares[2]);
    assign window_start = (square_lag >= 7'd3) ? square_lag - 7'd3 : square_lag + 7'(PERIOD - 3);
    assign distance     = (window_start >= lag) ? window_start - lag : window_start + 7'(PERIOD) - lag;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            processed        <= '0;
            squared          <= '0;
            lag              <= '0;
            peak_correlation <= '0;
            peak_energy      <= '0;
            rival_energy     <= '0;
            for (int j = 0; j < 3; j++)
                squares[j] <= '0;
        end else if (phase == WAIT_DATA) begin
            processed        <= '0;
            squared          <= '0;
            lag              <= '0;
            peak_correlation <= '0;
            peak_energy      <= '0;
            rival_energy     <= '0;
        end else begin
            if (correlation_valid) begin
                processed <= processed + 9'd1;
                if (processed < 9'(PERIOD) && (processed == 0 || correlation > peak_correlation)) begin
                    peak_correlation <= correlation;
                    lag              <= 7'(processed);
                end
            end

            if (square_valid) begin
                squared <= squared + 9'd1;
                if (squared >= 9'(PERIOD)) begin
                    squares[2] <= squares[1];
                    squares[1] <= squares[0];
                    squares[0] <= square;
                end
                if (squared >= 9'(PERIOD + 3)) begin
                    if (distance == 0)
                        peak_energy <= energy;
                    else if (distance >= 7'd4 && distance <= 7'(PERIOD - 4) && energy > rival_energy)
                        rival_energy <= energy;
                end
            end
        end

    // ------------------------------------------------------------------------------
    // LMS
    // ------------------------------------------------------------------------------
    // One update a word, on its newest code. Taps carry 12 fraction bits in
    // units of r, and the step is 2^-5 for the first updates, then 2^-9.
    //
    // The error of a word is registered with the signs it was formed on and
    // steps the taps one cycle later, so each error sees taps that still lack
    // the step of the word before it. The loop from the taps through the error
    // sum and the step then spans two cycles.

    logic signed [TAP_BITS-1:0]   tap [4];
    logic signed [ERROR_BITS-1:0] error;
    logic signed [ERROR_BITS-1:0] pending_error;
    logic signed [ERROR_BITS-1:0] correction;
    logic signed [ERROR_BITS-1:0] stepped [4];
    logic [11:0]                  updates;
    logic [3:0]                   past;
    logic [3:0]                   pending_past;
    logic                         pending;
    logic                         last_update;

    assign past        = {local_bits[28], local_bits[29], local_bits[30], local_bits[31]};
    assign last_update = pending && updates == 12'(COARSE_UPDATES + FINE_UPDATES - 1);

    // error = r - sum of +-h, and each tap steps by +-correction. A negated
    // term is written ~x + 1 with the ones in the same sum, so that every sum
    // is one adder tree.
    always_comb begin
        error = ERROR_BITS'(sample(codes[93 +: 3])) <<< FRACTION;
        for (int j = 0; j < 4; j++)
            error = error + (past[j] ? ~ERROR_BITS'(tap[j]) : ERROR_BITS'(tap[j])) + ERROR_BITS'(past[j]);
    end

    // Tap step
    always_comb begin
        correction = (updates < 12'(COARSE_UPDATES)) ? pending_error >>> COARSE_SHIFT
                                                     : pending_error >>> FINE_SHIFT;
        for (int j = 0; j < 4; j++)
            stepped[j] = ERROR_BITS'(tap[j]) + (pending_past[j] ? correction : ~correction)
                         + ERROR_BITS'(!pending_past[j]);
    end

    // Error stage
    // The word after the last error is not taken, because ADAPT ends on the
    // edge that applies the last step.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pending       <= 1'b0;
            pending_error <= '0;
            pending_past  <= '0;
        end else begin
            pending       <= phase == ADAPT && codes_valid && !last_update;
            pending_error <= error;
            pending_past  <= past;
        end

    localparam logic signed [ERROR_BITS-1:0] TAP_HIGH = (ERROR_BITS'(1) <<< (TAP_BITS - 1)) - 1;

    function automatic logic signed [TAP_BITS-1:0] saturate(input logic signed [ERROR_BITS-1:0] value);
        if (value > TAP_HIGH)
            return TAP_BITS'(TAP_HIGH);
        if (value < -TAP_HIGH)
            return TAP_BITS'(-TAP_HIGH);
        return TAP_BITS'(value);
    endfunction

    // 16 h rounded half up and saturated to 8 bits, as the decoder takes it.
    // A tap's sum gives the same code before saturate as after it, so the
    // final update quantizes the sum and skips a compare.
    function automatic logic [7:0] quantize(input logic signed [ERROR_BITS-1:0] value);
        logic signed [ERROR_BITS:0] rounded;
        rounded = ((ERROR_BITS + 1)'(value) + (ERROR_BITS + 1)'(1 <<< (FRACTION - 5))) >>> (FRACTION - 4);
        if (rounded > 127)
            return 8'sd127;
        if (rounded < -128)
            return 8'h80;
        return 8'(rounded);
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            updates <= '0;
            taps_q  <= '0;
            for (int j = 0; j < 4; j++)
                tap[j] <= '0;
        end else if (phase != ADAPT) begin
            updates <= '0;
            if (phase != DONE)
                for (int j = 0; j < 4; j++)
                    tap[j] <= '0;
        end else if (pending) begin
            updates <= updates + 12'd1;
            for (int j = 0; j < 4; j++)
                tap[j] <= saturate(stepped[j]);
            if (last_update)
                for (int j = 0; j < 4; j++)
                    taps_q[8 * j +: 8] <= quantize(stepped[j]);
        end

    // ------------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------------

    assign aligned   = phase == SEEK || phase == ADAPT || phase == DONE || phase == NO_PEAK;
    assign clear     = phase == SEEK || phase == ADAPT || phase == DONE;
    assign estimated = phase == DONE;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= WAIT_DATA;
            active_words <= '0;
            settle_count <= '0;
        end else if (!run) begin
            phase        <= WAIT_DATA;
            active_words <= '0;
            settle_count <= '0;
        end else
            case (phase)
                WAIT_DATA:
                    if (codes_valid && outer_codes >= 6'd4) begin
                        active_words <= active_words + 4'd1;
                        if (active_words == 4'(DETECT_WORDS - 1))
                            phase <= SETTLE;
                    end
                SETTLE:
                    if (codes_valid) begin
                        settle_count <= settle_count + 7'd1;
                        if (settle_count == 7'(SETTLE_CYCLES - 1))
                            phase <= CORRELATE;
                    end
                CORRELATE:
                    if (squared == 9'(RESULTS)) begin
                        if (peak_energy > {rival_energy, 2'b00})
                            phase <= SEEK;
                        else
                            phase <= NO_PEAK;
                    end
                SEEK:
                    if (lag_count == lag)
                        phase <= ADAPT;
                ADAPT:
                    if (last_update)
                        phase <= DONE;
                default: ;
            endcase

endmodule
