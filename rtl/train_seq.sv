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
    output logic [15:0]  delay_load,
    output logic [4:0]   delay_value,
    output logic         check_enable
);

    localparam logic [2:0] RESET = 3'd0, REPLICA = 3'd1, DESKEW = 3'd2, ALIGN = 3'd3,
                           CHECK = 3'd4, DONE = 3'd5, FAIL = 3'd6;
    localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_REPLICA = 3'd1, CAUSE_DESKEW_TIMEOUT = 3'd2,
                           CAUSE_DESKEW_RAIL = 3'd3, CAUSE_REACH = 3'd4, CAUSE_PRBS = 3'd5;
    localparam logic [2:0] SEARCH = 3'd0, PICK = 3'd1, RANK = 3'd2, REACH = 3'd3, LOAD = 3'd4,
                           SETTLE = 3'd5;

    logic [15:0]        timer;
    logic [2:0]         step;
    logic [3:0]         candidate;
    logic [3:0]         scan;
    logic [1:0]         stage;
    logic [6:0]         held_phase;
    logic [5:0]         held_dcw;
    logic               scan_below;
    logic               scan_at_or_below;
    logic               scan_beyond;
    logic [6:0]         scan_phase;
    logic [5:0]         scan_dcw;
    logic signed [8:0]  difference;
    logic signed [7:0]  relative;
    logic signed [13:0] position;
    logic signed [13:0] scan_position;
    logic signed [7:0]  scan_relative;
    logic signed [13:0] candidate_position;
    logic signed [7:0]  candidate_relative;
    logic [4:0]         below;
    logic [4:0]         at_or_below;
    logic [4:0]         below_next;
    logic [4:0]         at_or_below_next;
    logic signed [13:0] lower_middle;
    logic signed [13:0] upper_middle;
    logic signed [14:0] middle_sum;
    logic signed [7:0]  median_offset;
    logic signed [15:0] distance;
    logic signed [15:0] reach_below;
    logic signed [8:0]  bits;
    logic signed [14:0] reach_limit;
    logic               beyond;
    logic [15:0]        flags;
    logic [3:0]         first_flag;

    // Find one pin's offset from pin 0, and its position in codes
    // The search is spread over cycles and shares one multiplier. Each pin of a scan takes four
    // cycles, which register in turn its phase and DCW, its position and its comparisons, and
    // the fourth acts on them, so that no path spans more than one of these steps.
    assign scan_phase = pin_phase[7 * scan +: 7];
    assign scan_dcw = dcw[6 * scan +: 6];
    assign difference = $signed({2'b00, pin_phase[6:0]}) - $signed({2'b00, held_phase});
    assign relative = (difference > 9'sd63) ? 8'(difference - 9'sd127) :
                      (difference < -9'sd63) ? 8'(difference + 9'sd127) : difference[7:0];
    assign position = 14'(relative) * $signed({8'd0, ui_codes}) + $signed({8'd0, held_dcw});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_phase <= '0;
            held_dcw <= '0;
            scan_position <= '0;
            scan_relative <= '0;
            scan_below <= 1'b0;
            scan_at_or_below <= 1'b0;
            scan_beyond <= 1'b0;
            reach_limit <= '0;
            reach_below <= '0;
        end else begin
            held_phase <= scan_phase;
            held_dcw <= scan_dcw;
            scan_position <= position;
            scan_relative <= relative;
            scan_below <= scan_position < candidate_position;
            scan_at_or_below <= scan_position <= candidate_position;
            scan_beyond <= beyond;
            reach_limit <= 15'(ui_codes) * 15'sd9;
            reach_below <= -16'(15'(ui_codes) * 15'sd9);
        end
    end

    // Rank the candidate's position against the pin under scan
    assign below_next = below + (scan_below ? 5'd1 : 5'd0);
    assign at_or_below_next = at_or_below + (scan_at_or_below ? 5'd1 : 5'd0);

    // Judge the pin under scan against the median in codes
    // Positions are bit offsets times the UI in codes plus DCW, so the limit of 4 bits is taken
    // at 4.5 UI, halfway to the next bit.
    assign distance = 16'(scan_position) * 16'sd2 - 16'(middle_sum);
    assign bits = 9'(scan_relative) - 9'(median_offset);
    assign beyond = (distance > 16'(reach_limit)) || (distance < reach_below) || (bits > 9'sd6) ||
                    (bits < -9'sd6);

    // Pick the lowest pin of the kind that the state names
    always_comb begin
        case (state)
            DESKEW: flags = (pin_rail != 16'd0) ? pin_rail :
                            (pin_voted != 16'hffff) ? ~pin_voted : ~pin_locked;
            ALIGN: flags = ~pin_found;
            default: flags = pin_error_now;
        endcase
        first_flag = '0;
        for (int i = 15; i >= 0; i--)
            if (flags[i])
                first_flag = 4'(i);
    end

    // Drive the loops from the state
    assign replica_restart = (state == RESET);
    assign replica_run = (state != RESET) && (state != FAIL);
    assign filter_restart = (state == RESET);
    assign filter_train = (state == DESKEW);
    assign filter_track = (state == DONE) && track;
    assign check_enable = (state == CHECK);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            cause <= CAUSE_NONE;
            pin <= '0;
            timer <= '0;
            step <= SEARCH;
            candidate <= '0;
            scan <= '0;
            stage <= '0;
            candidate_position <= '0;
            candidate_relative <= '0;
            below <= '0;
            at_or_below <= '0;
            lower_middle <= '0;
            upper_middle <= '0;
            middle_sum <= '0;
            median_offset <= '0;
            search_start <= 1'b0;
            delay_load <= '0;
            delay_value <= 5'd16;
        end else begin
            search_start <= 1'b0;
            delay_load <= '0;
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
                            pin <= first_flag;
                        end else if (pin_locked == 16'hffff) begin
                            state <= ALIGN;
                            step <= SEARCH;
                            search_start <= 1'b1;
                            timer <= '0;
                        end else if (timer >= deskew_timeout) begin
                            state <= FAIL;
                            cause <= CAUSE_DESKEW_TIMEOUT;
                            pin <= first_flag;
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
                                        pin <= first_flag;
                                    end else begin
                                        step <= PICK;
                                        candidate <= '0;
                                        scan <= '0;
                                        stage <= '0;
                                    end
                                end
                            end

                            PICK: begin
                                // Hold the candidate's position, then rank it against all 16
                                stage <= stage + 2'd1;
                                if (stage == 2'd3) begin
                                    candidate_position <= scan_position;
                                    candidate_relative <= scan_relative;
                                    below <= '0;
                                    at_or_below <= '0;
                                    scan <= '0;
                                    step <= RANK;
                                end
                            end

                            RANK: begin
                                // Keep the eighth and ninth smallest positions
                                stage <= stage + 2'd1;
                                if (stage == 2'd3) begin
                                    below <= below_next;
                                    at_or_below <= at_or_below_next;
                                    if (scan == 4'd15) begin
                                        if (below_next < 5'd8 && at_or_below_next >= 5'd8) begin
                                            lower_middle <= candidate_position;
                                            median_offset <= candidate_relative;
                                        end
                                        if (below_next < 5'd9 && at_or_below_next >= 5'd9)
                                            upper_middle <= candidate_position;
                                        candidate <= candidate + 4'd1;
                                        scan <= candidate + 4'd1;
                                        step <= (candidate == 4'd15) ? REACH : PICK;
                                    end else begin
                                        scan <= scan + 4'd1;
                                    end
                                end
                            end

                            REACH: begin
                                // Fail on the lowest pin beyond reach
                                stage <= stage + 2'd1;
                                middle_sum <= 15'(lower_middle) + 15'(upper_middle);
                                if (stage == 2'd3 && scan_beyond) begin
                                    state <= FAIL;
                                    cause <= CAUSE_REACH;
                                    pin <= scan;
                                end else if (stage == 2'd3) begin
                                    scan <= scan + 4'd1;
                                    if (scan == 4'd15)
                                        step <= LOAD;
                                end
                            end

                            LOAD: begin
                                // Delay each pin to the median's offset
                                stage <= stage + 2'd1;
                                if (stage == 2'd3) begin
                                    delay_load <= 16'd1 << scan;
                                    delay_value <= 5'(8'sd16 + median_offset - scan_relative);
                                    scan <= scan + 4'd1;
                                    if (scan == 4'd15) begin
                                        step <= SETTLE;
                                        timer <= '0;
                                    end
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
                            pin <= first_flag;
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
