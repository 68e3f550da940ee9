// Pin word capture, PRBS phase and bit offset

module deser_8to16 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  q,
    input  logic [1:0]  e,
    output logic [15:0] raw,
    output logic [3:0]  raw_edges,
    input  logic        search_start,
    input  logic [6:0]  reference_next,
    output logic        searching,
    output logic        found,
    output logic [6:0]  phase,
    output logic [15:0] expected,
    input  logic        delay_load,
    input  logic [4:0]  delay_value,
    output logic [4:0]  delay,
    input  logic        hop_earlier,
    input  logic        hop_later,
    output logic        at_limit
);

    logic [7:0]  first_q;
    logic [1:0]  first_e;
    logic        match;
    logic        hop_allowed_earlier;
    logic        hop_allowed_later;

    // Capture the first word on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_q <= '0;
            first_e <= '0;
        end else begin
            first_q <= q;
            first_e <= e;
        end
    end

    // Join both words in time order on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raw <= '0;
            raw_edges <= '0;
        end else begin
            raw <= {q, first_q};
            raw_edges <= {e, first_e};
        end
    end

    // Follow the pin's PRBS phase with a local copy
    // While searching, the copy slips one bit a cycle until it matches the pin's word; from then
    // on it gives the word that the pin should carry, which the checker compares. A hop one UI
    // earlier makes the next word repeat the last bit of this one, so the copy steps 15 bits; a
    // hop one UI later skips a bit that no sampler took, so the copy steps 17.
    assign hop_allowed_earlier = hop_earlier && (delay != 5'd0);
    assign hop_allowed_later = hop_later && (delay != 5'd31);

    prbs7_gen copy (
        .clk(clk),
        .rst_n(rst_n),
        .load(search_start),
        .seed(reference_next),
        .slip((searching && !match) || hop_allowed_later),
        .back(hop_allowed_earlier),
        .word(expected),
        .state(),
        .next_state()
    );

    assign match = (raw == expected);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching <= 1'b0;
            found <= 1'b0;
            phase <= '0;
        end else if (search_start) begin
            searching <= 1'b1;
            found <= 1'b0;
            phase <= '0;
        end else if (searching) begin
            if (match) begin
                searching <= 1'b0;
                found <= 1'b1;
            end else if (phase == 7'd126) begin
                searching <= 1'b0;
            end else begin
                phase <= phase + 7'd1;
            end
        end
    end

    // Keep the pin's bit offset from the median pin, moved by one bit with each hop
    // Its range of 0 to 31 bits bounds the hops: a hop beyond it is not followed by the copy and
    // is reported through at_limit.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay <= 5'd16;
            at_limit <= 1'b0;
        end else begin
            if (delay_load)
                delay <= delay_value;
            else if (hop_allowed_earlier)
                delay <= delay - 5'd1;
            else if (hop_allowed_later)
                delay <= delay + 5'd1;

            if (delay_load)
                at_limit <= 1'b0;
            else if ((hop_earlier && !hop_allowed_earlier) || (hop_later && !hop_allowed_later))
                at_limit <= 1'b1;
        end
    end

endmodule
