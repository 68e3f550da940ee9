// Training sequencer

module train_seq (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         train,
    input  logic         track,
    input  logic [5:0]   ui_codes,
    input  logic [15:0]  replica_timeout,
    input  logic [15:0]  deskew_timeout,
    input  logic [15:0]  check_cycles,
    input  logic         replica_locked,
    input  logic [15:0]  pin_locked,
    input  logic [15:0]  pin_rail,
    input  logic [15:0]  pin_voted,
    input  logic [95:0]  dcw,
    input  logic [15:0]  pin_searching,
    input  logic [15:0]  pin_found,
    input  logic [111:0] pin_phase,
    input  logic [15:0]  pin_error_now,
    output logic [2:0]   state,
    output logic [2:0]   cause,
    output logic [3:0]   pin,
    output logic         replica_restart,
    output logic         replica_run,
    output logic         filter_restart,
    output logic         filter_train,
    output logic         filter_track,
    output logic         search_start,
    output logic         delay_load,
    output logic [79:0]  delay,
    output logic         expected_load,
    output logic         expected_slip,
    output logic         check_enable
);

    localparam logic [2:0] RESET = 3'd0, REPLICA = 3'd1, DESKEW = 3'd2, ALIGN = 3'd3,
                           CHECK = 3'd4, DONE = 3'd5, FAIL = 3'd6;
    localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_REPLICA = 3'd1, CAUSE_DESKEW_TIMEOUT = 3'd2,
                           CAUSE_DESKEW_RAIL = 3'd3, CAUSE_REACH = 3'd4, CAUSE_PRBS = 3'd5;
    localparam logic [2:0] SEARCH = 3'd0, MEDIAN = 3'd1, REACH = 3'd2, LOAD = 3'd3, SLIP = 3'd4,
                           SETTLE = 3'd5;

    logic [15:0]        timer;
    logic [2:0]         step;
    logic [3:0]         candidate;
    logic signed [7:0]  relative [16];
    logic signed [13:0] position [16];
    logic signed [13:0] lower_middle;
    logic signed [13:0] upper_middle;
    logic signed [7:0]  median_offset;
    logic [4:0]         below;
    logic [4:0]         at_or_below;
    logic [15:0]        beyond;
    logic signed [14:0] reach_limit;
    logic [9:0]         slip_target;
    logic [6:0]         slip_count;
    logic [3:0]         first_beyond;
    logic [3:0]         first_rail;
    logic [3:0]         first_silent;
    logic [3:0]         first_unlocked;
    logic [3:0]         first_missing;
    logic [3:0]         first_error;

    // Find each pin's offset from pin 0, and its position in codes
    genvar i;
    generate
        for (i = 0; i < 16; i++) begin : offsets
            logic signed [8:0] difference;

            assign difference = $signed({2'b00, pin_phase[6:0]}) - $signed({2'b00, pin_phase[7 * i +: 7]});
            assign relative[i] = (difference > 9'sd63) ? 8'(difference - 9'sd127) :
                                 (difference < -9'sd63) ? 8'(difference + 9'sd127) : difference[7:0];
            assign position[i] = 14'(relative[i]) * $signed({8'd0, ui_codes}) +
                                 $signed({8'd0, dcw[6 * i +: 6]});
        end
    endgenerate

    // Rank the candidate position among all pins
    always_comb begin
        below = '0;
        at_or_below = '0;
        for (int j = 0; j < 16; j++) begin
            if (position[j] < position[candidate])
                below = below + 5'd1;
            if (position[j] <= position[candidate])
                at_or_below = at_or_below + 5'd1;
        end
    end

    // Judge reach against the median in codes
    // Positions are bit offsets times the UI in codes plus DCW, so the limit of 4 bits is taken
    // at 4.5 UI, halfway to the next bit.
    assign reach_limit = 15'(ui_codes) * 15'sd9;

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            logic signed [15:0] distance;
            logic signed [8:0]  bits;
            distance = 16'(position[i]) * 16'sd2 - 16'(lower_middle) - 16'(upper_middle);
            if (distance < 0)
                distance = -distance;
            bits = 9'(relative[i]) - 9'(median_offset);
            beyond[i] = (distance > 16'(reach_limit)) || (bits > 9'sd6) || (bits < -9'sd6);
        end
    end

    // Pick the lowest pin of each kind
    function automatic logic [3:0] lowest(input logic [15:0] flags);
        logic [3:0] index;
        index = '0;
        for (int i = 15; i >= 0; i--)
            if (flags[i])
                index = 4'(i);
        return index;
    endfunction

    assign first_beyond = lowest(beyond);
    assign first_rail = lowest(pin_rail);
    assign first_silent = lowest(~pin_voted);
    assign first_unlocked = lowest(~pin_locked);
    assign first_missing = lowest(~pin_found);
    assign first_error = lowest(pin_error_now);

    // Drive the loops from the state
    assign replica_restart = (state == RESET);
    assign replica_run = (state != RESET) && (state != FAIL);
    assign filter_restart = (state == RESET);
    assign filter_train = (state == DESKEW);
    assign filter_track = (state == DONE) && track;
    assign check_enable = (state == CHECK);
    assign expected_slip = (state == ALIGN) && (step == SLIP) && (slip_target < 10'd127) &&
                           (slip_count != slip_target[6:0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            cause <= CAUSE_NONE;
            pin <= '0;
            timer <= '0;
            step <= SEARCH;
            candidate <= '0;
            lower_middle <= '0;
            upper_middle <= '0;
            median_offset <= '0;
            slip_target <= '0;
            slip_count <= '0;
            search_start <= 1'b0;
            delay_load <= 1'b0;
            delay <= {16{5'd16}};
            expected_load <= 1'b0;
        end else begin
            search_start <= 1'b0;
            delay_load <= 1'b0;
            expected_load <= 1'b0;
            timer <= (timer == 16'hffff) ? timer : timer + 16'd1;

            if (!train) begin
                state <= RESET;
                cause <= CAUSE_NONE;
                pin <= '0;
                timer <= '0;
            end else begin
                case (state)
                    RESET: begin
                        state <= REPLICA;
                        timer <= '0;
                    end

                    REPLICA: begin
                        if (replica_locked) begin
                            state <= DESKEW;
                            timer <= '0;
                        end else if (timer >= replica_timeout) begin
                            state <= FAIL;
                            cause <= CAUSE_REPLICA;
                        end
                    end

                    DESKEW: begin
                        if (pin_rail != 16'd0) begin
                            state <= FAIL;
                            cause <= CAUSE_DESKEW_RAIL;
                            pin <= first_rail;
                        end else if (pin_locked == 16'hffff) begin
                            state <= ALIGN;
                            step <= SEARCH;
                            search_start <= 1'b1;
                            timer <= '0;
                        end else if (timer >= deskew_timeout) begin
                            state <= FAIL;
                            cause <= CAUSE_DESKEW_TIMEOUT;
                            pin <= (pin_voted != 16'hffff) ? first_silent : first_unlocked;
                        end
                    end

                    ALIGN: begin
                        case (step)
                            SEARCH: begin
                                // Wait for every pin's phase search
                                if (timer > 16'd2 && pin_searching == 16'd0) begin
                                    if (pin_found != 16'hffff) begin
                                        state <= FAIL;
                                        cause <= CAUSE_PRBS;
                                        pin <= first_missing;
                                    end else begin
                                        step <= MEDIAN;
                                        candidate <= '0;
                                    end
                                end
                            end

                            MEDIAN: begin
                                // Keep the eighth and ninth smallest positions
                                if (below < 5'd8 && at_or_below >= 5'd8) begin
                                    lower_middle <= position[candidate];
                                    median_offset <= relative[candidate];
                                end
                                if (below < 5'd9 && at_or_below >= 5'd9)
                                    upper_middle <= position[candidate];
                                candidate <= candidate + 4'd1;
                                if (candidate == 4'd15)
                                    step <= REACH;
                            end

                            REACH: begin
                                if (beyond != 16'd0) begin
                                    state <= FAIL;
                                    cause <= CAUSE_REACH;
                                    pin <= first_beyond;
                                end else begin
                                    step <= LOAD;
                                end
                            end

                            LOAD: begin
                                // Delay each pin to the median's offset, and find the expected phase
                                for (int i = 0; i < 16; i++)
                                    delay[5 * i +: 5] <= 5'(8'sd16 + median_offset - relative[i]);
                                delay_load <= 1'b1;
                                expected_load <= 1'b1;
                                slip_target <= 10'd254 + {3'd0, pin_phase[6:0]} - 10'd32 -
                                               10'(median_offset);
                                slip_count <= '0;
                                step <= SLIP;
                            end

                            SLIP: begin
                                if (slip_target >= 10'd127)
                                    slip_target <= slip_target - 10'd127;
                                else if (slip_count != slip_target[6:0])
                                    slip_count <= slip_count + 7'd1;
                                else begin
                                    step <= SETTLE;
                                    timer <= '0;
                                end
                            end

                            default: begin
                                if (timer >= 16'd3) begin
                                    state <= CHECK;
                                    timer <= '0;
                                end
                            end
                        endcase
                    end

                    CHECK: begin
                        if (pin_error_now != 16'd0) begin
                            state <= FAIL;
                            cause <= CAUSE_PRBS;
                            pin <= first_error;
                        end else if (timer >= check_cycles + 16'd2) begin
                            state <= DONE;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
