// Pin word capture and alignment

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
    input  logic        delay_load,
    input  logic [4:0]  delay_value,
    output logic [4:0]  delay,
    input  logic        hop_earlier,
    input  logic        hop_later,
    output logic        at_limit,
    output logic [15:0] aligned,
    output logic [15:0] aligned_valid
);

    logic [7:0]  first_q;
    logic [1:0]  first_e;
    logic [31:0] older;
    logic [31:0] older_valid;
    logic [31:0] shifted;
    logic [31:0] shifted_valid;
    logic [47:0] window;
    logic [47:0] window_valid;
    logic [15:0] search_word;
    logic [6:0]  search_state;
    logic [6:0]  search_next;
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

    // Keep two older words, re-packed by one bit when a hop lands
    // A hop one UI earlier repeats the last bit of the old code, which is dropped. A hop one UI
    // later skips a bit that no sampler took, which is marked as erased so no checker counts it.
    assign shifted = {raw, older[31:16]};
    assign shifted_valid = {16'hffff, older_valid[31:16]};
    assign hop_allowed_earlier = hop_earlier && (delay != 5'd0);
    assign hop_allowed_later = hop_later && (delay != 5'd31);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            older <= '0;
            older_valid <= '0;
            delay <= 5'd16;
            at_limit <= 1'b0;
        end else begin
            if (hop_allowed_earlier) begin
                older <= {shifted[30:0], 1'b0};
                older_valid <= {shifted_valid[30:0], 1'b0};
            end else if (hop_allowed_later) begin
                older <= {1'b0, shifted[31:1]};
                older_valid <= {1'b0, shifted_valid[31:1]};
            end else begin
                older <= shifted;
                older_valid <= shifted_valid;
            end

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

    // Select sixteen bits at the pin's delay
    assign window = {raw, older};
    assign window_valid = {16'hffff, older_valid};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            aligned <= '0;
            aligned_valid <= '0;
        end else begin
            aligned <= window[6'd32 - {1'b0, delay} +: 16];
            aligned_valid <= window_valid[6'd32 - {1'b0, delay} +: 16];
        end
    end

    // Find the pin's PRBS phase by slipping a local copy one bit a cycle
    prbs7_gen search (
        .clk(clk),
        .rst_n(rst_n),
        .load(search_start),
        .seed(reference_next),
        .slip(searching && !match),
        .word(search_word),
        .state(search_state),
        .next_state(search_next)
    );

    assign match = (raw == search_word);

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

endmodule
