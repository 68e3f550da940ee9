// PRBS7 word checker

module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic [15:0] expected,
    input  logic        enable,
    input  logic        clear,
    output logic        error_now,
    output logic [15:0] errors
);

    logic [15:0] wrong;
    logic [4:0]  count;
    logic [4:0]  word_errors;
    logic [16:0] total;

    assign wrong = data ^ expected;

    // Count wrong bits in the word
    always_comb begin
        count = 5'($countones(wrong));
    end

    // Accumulate with saturation
    // The word's count is registered first, so that the count and the sum each get a cycle.
    assign total = {1'b0, errors} + {12'd0, word_errors};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
            word_errors <= '0;
            error_now <= 1'b0;
        end else begin
            word_errors <= count;
            error_now <= enable && (word_errors != 5'd0);
            if (clear)
                errors <= '0;
            else if (enable)
                errors <= total[16] ? 16'hffff : total[15:0];
        end
    end

endmodule
