// PRBS7 error flags and counter

module prbs7_check (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [15:0]  error_now,
    input  logic [255:0] agree,
    input  logic [15:0]  hold_check,
    input  logic [3:0]   select,
    input  logic         enable,
    input  logic         clear,
    output logic [15:0]  flags,
    output logic [15:0]  errors
);

    logic [15:0] chosen;
    logic        chosen_held;
    logic [15:0] selected;
    logic [4:0]  word_errors;
    logic [16:0] total;

    // Take the selected pin's wrong bits
    // A word in which a hop lands is not counted, as it is not flagged.
    select16 #(.WIDTH(16)) pick (
        .choices(agree),
        .select(select),
        .chosen(chosen)
    );

    assign chosen_held = hold_check[select];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            selected <= '0;
        else if (clear)
            selected <= '0;
        else
            selected <= (enable && !chosen_held) ? ~chosen : 16'd0;
    end

    // Count them with saturation
    assign word_errors = 5'($countones(selected));
    assign total = {1'b0, errors} + {12'd0, word_errors};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flags <= '0;
            errors <= '0;
        end else if (clear) begin
            flags <= '0;
            errors <= '0;
        end else begin
            if (enable)
                flags <= flags | error_now;
            errors <= total[16] ? 16'hffff : total[15:0];
        end
    end

endmodule
