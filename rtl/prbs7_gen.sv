// PRBS7 word generator

module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [6:0]  seed,
    input  logic        slip,
    input  logic        back,
    output logic [15:0] word,
    output logic [6:0]  state,
    output logic [6:0]  next_state
);

    logic [6:0]  chain [18];
    logic [16:0] bits;

    // Advance x^7 + x^6 + 1 one bit a stage, first bit in word bit 0
    // A word steps 16 bits, 17 with slip and 15 with back.
    assign chain[0] = state;
    for (genvar k = 0; k < 17; k++) begin : steps
        assign bits[k] = chain[k][6] ^ chain[k][5];
        assign chain[k + 1] = {chain[k][5:0], bits[k]};
    end

    assign word = bits[15:0];
    assign next_state = slip ? chain[17] : back ? chain[15] : chain[16];

    // Hold a nonzero state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= 7'h7f;
        else if (load)
            state <= (seed == 7'd0) ? 7'h7f : seed;
        else
            state <= next_state;
    end

endmodule
