// Pin capture and alignment

module deser_8to16 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  q,
    input  logic [1:0]  e,
    output logic [15:0] word,
    output logic [3:0]  word_edges,
    input  logic [15:0] expected,
    input  logic        restart,
    input  logic        scanning,
    input  logic        placing,
    input  logic [3:0]  place_delay,
    input  logic        hold_check,
    input  logic        shift,
    input  logic [2:0]  shift_delay,
    output logic [15:0] agree,
    output logic        error_now,
    output logic        match,
    output logic        found,
    output logic        beyond,
    output logic [2:0]  delay,
    output logic [15:0] data
);

    logic [7:0]  first_q;
    logic [1:0]  first_e;
    logic [6:0]  history;
    logic [22:0] window;
    logic [19:0] coarse;
    logic [15:0] aligned;

    // Capture both halves
    // The half present at the falling edge is the earlier one. Both leave on the rising edge, so
    // everything after the capture has a whole cycle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_q <= '0;
            first_e <= '0;
        end else begin
            first_q <= q;
            first_e <= e;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word <= '0;
            word_edges <= '0;
            history <= '0;
        end else begin
            word <= {q, first_q};
            word_edges <= {e, first_e};
            history <= word[15:9];
        end
    end

    // Delay the word by 0 to 7 bits
    // Bit i of the aligned word is bit i + 7 - delay of the window. The shift uses the kit's mux
    // cells, because the flow's area mapping splits each 2:1 selection into three or four cells.
    assign window = {word, history};

    for (genvar i = 0; i < 20; i++) begin : shift_fine
        sg13g2_mux4_1 fine (
            .X(coarse[i]),
            .A0(window[i + 3]),
            .A1(window[i + 2]),
            .A2(window[i + 1]),
            .A3(window[i]),
            .S0(delay[0]),
            .S1(delay[1])
        );
    end

    for (genvar i = 0; i < 16; i++) begin : shift_coarse
        sg13g2_mux2_1 coarse_step (
            .X(aligned[i]),
            .A0(coarse[i + 4]),
            .A1(coarse[i]),
            .S(delay[2])
        );
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            data <= '0;
        else
            data <= aligned;
    end

    // Compare with the expected word
    // The pin hands out the bits that agree, because the kit's mux cells that select a pin for
    // the counter take that polarity without an inverter a bit.
    assign agree = aligned ~^ expected;
    assign match = &agree;
    assign error_now = !match && !hold_check;

    // Set the delay from the phase search, then take the one that the filter sends with each hop
    // The first pass notes that the pin matches at some phase. The second pass sweeps the phases
    // from four bits before the median pin's to four after it, and a pin takes the delay of the
    // phase where it matches. One at either end is four bits from the median, beyond reach.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay <= 3'd4;
            found <= 1'b0;
            beyond <= 1'b0;
        end else if (restart) begin
            delay <= 3'd4;
            found <= 1'b0;
            beyond <= 1'b0;
        end else if (scanning) begin
            if (match)
                found <= 1'b1;
        end else if (placing) begin
            if (found && match) begin
                found <= 1'b0;
                delay <= place_delay[2:0];
                beyond <= place_delay == 4'd0 || place_delay[3];
            end
        end else if (shift) begin
            delay <= shift_delay;
        end
    end

endmodule
