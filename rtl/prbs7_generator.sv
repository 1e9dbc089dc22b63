// ==============================================================================
// prbs7_generator.sv    PRBS7 source, 32 bits a cycle
// ==============================================================================

module prbs7_generator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [6:0]  load_state,
    input  logic        advance,
    input  logic        slip,
    output logic [31:0] bits
);

    // The state holds the seven bits ahead of bits[0], the oldest in bit 6,
    // and every bit is the XOR of the bits 7 and 6 places before it.
    logic [6:0]  state;
    logic [38:0] stream;

    function automatic logic [38:0] extend(input logic [6:0] seed);
        logic [38:0] x;
        for (int j = 0; j < 7; j++)
            x[j] = seed[6 - j];
        for (int n = 7; n < 39; n++)
            x[n] = x[n - 7] ^ x[n - 6];
        return x;
    endfunction

    assign stream = extend(state);
    assign bits   = stream[38:7];

    // slip steps 31 bits in place of 32, which moves the lag on by one
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= 7'h7F;
        else if (load)
            state <= load_state;
        else if (advance)
            for (int j = 0; j < 7; j++)
                state[6 - j] <= slip ? stream[31 + j] : stream[32 + j];

endmodule
