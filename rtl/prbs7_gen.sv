// PRBS7 word generator

module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [6:0]  seed,
    input  logic        slip,
    output logic [15:0] word,
    output logic [6:0]  state,
    output logic [6:0]  next_state
);

    // Advance x^7 + x^6 + 1 by a number of bits, first bit in word bit 0
    function automatic logic [22:0] advance(input logic [6:0] start, input int count);
        logic [6:0]  s;
        logic [15:0] bits;
        logic        b;
        s = start;
        bits = '0;
        for (int k = 0; k < 17; k++) begin
            if (k < count) begin
                b = s[6] ^ s[5];
                s = {s[5:0], b};
                if (k < 16)
                    bits[k] = b;
            end
        end
        return {s, bits};
    endfunction

    logic [22:0] step16;
    logic [22:0] step17;

    assign step16 = advance(state, 16);
    assign step17 = advance(state, 17);
    assign word = step16[15:0];
    assign next_state = slip ? step17[22:16] : step16[22:16];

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
