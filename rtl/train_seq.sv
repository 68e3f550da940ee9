// Training sequencer

module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        train,
    input  logic        track,
    input  logic        tick,
    input  logic [7:0]  replica_timeout,
    input  logic [7:0]  deskew_timeout,
    input  logic [3:0]  check_ticks,
    input  logic        replica_locked,
    input  logic        all_locked,
    input  logic        all_voted,
    input  logic        any_rail,
    input  logic [3:0]  first_rail,
    input  logic [3:0]  first_unvoted,
    input  logic [3:0]  first_unlocked,
    input  logic [15:0] match,
    input  logic [15:0] found,
    input  logic [15:0] beyond,
    input  logic [15:0] flags,
    output logic [2:0]  state,
    output logic [2:0]  cause,
    output logic [3:0]  pin,
    output logic        replica_restart,
    output logic        replica_run,
    output logic        filter_restart,
    output logic        filter_preset,
    output logic        filter_train,
    output logic        filter_track,
    output logic        check_enable,
    output logic        slip,
    output logic        back,
    output logic        scanning,
    output logic        placing,
    output logic [3:0]  place_delay
);

    localparam logic [2:0] RESET = 3'd0, REPLICA = 3'd1, DESKEW = 3'd2, ALIGN = 3'd3,
                           CHECK = 3'd4, DONE = 3'd5, FAIL = 3'd6;
    localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_REPLICA = 3'd1, CAUSE_DESKEW_TIMEOUT = 3'd2,
                           CAUSE_DESKEW_RAIL = 3'd3, CAUSE_REACH = 3'd4, CAUSE_PRBS = 3'd5;
    localparam logic [2:0] ANCHOR = 3'd0, OFFSET = 3'd1, SCAN = 3'd2, APPROACH = 3'd3,
                           PLACE = 3'd4, RETURN = 3'd5, REACH = 3'd6;

    logic [7:0]  timer;
    logic [2:0]  step;
    logic [6:0]  count;
    logic        median_done;
    logic [6:0]  median_phase;
    logic [6:0]  window_start;
    logic [4:0]  found_total;
    logic [15:0] named;
    logic [3:0]  first_named;
    logic [7:0]  timeout;
    logic        all_found;

    // Count the pins found in the first pass
    // The count is taken from the pins' flags, a cycle after their match, so that the pins' comparisons
    // and the count each get a cycle.
    always_comb begin
        found_total = '0;
        for (int i = 0; i < 16; i++)
            found_total = found_total + 5'(found[i]);
    end

    assign all_found = &(found | match);
    assign timeout = (state == REPLICA) ? replica_timeout : deskew_timeout;

    // Name the lowest pin of the kind that the state names
    // In ALIGN a pin still marked found was never placed by the second pass.
    always_comb begin
        case (state)
            ALIGN: named = (step == REACH) ? (found | beyond) : ~found;
            default: named = flags;
        endcase
        first_named = '0;
        for (int i = 15; i >= 0; i--)
            if (named[i])
                first_named = 4'(i);
    end

    // Drive the loops and the search from the state
    assign replica_restart = (state == RESET);
    assign replica_run = (state != RESET) && (state != FAIL);
    assign filter_restart = (state == RESET);
    assign filter_preset = (state == RESET) || (state == REPLICA);
    assign filter_train = (state == DESKEW);
    assign filter_track = (state == DONE) && track;
    assign check_enable = (state == CHECK);
    assign scanning = (state == ALIGN) && (step == SCAN);
    assign placing = (state == ALIGN) && (step == PLACE);
    assign place_delay = 4'(count - window_start);
    assign slip = (state == ALIGN) && (step == ANCHOR || step == OFFSET ||
                  (step == SCAN && count != 7'd127) || step == APPROACH || step == PLACE);
    assign back = (state == ALIGN) && (step == RETURN);
    assign window_start = (median_phase >= 7'd4) ? median_phase - 7'd4 : median_phase + 7'd123;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            cause <= CAUSE_NONE;
            pin <= '0;
            timer <= '0;
            step <= ANCHOR;
            count <= '0;
            median_done <= 1'b0;
            median_phase <= '0;
        end else begin
            if (tick && timer != 8'hff)
                timer <= timer + 8'd1;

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
                        end else if (timer >= timeout) begin
                            state <= FAIL;
                            cause <= CAUSE_REPLICA;
                        end
                    end

                    DESKEW: begin
                        if (any_rail) begin
                            state <= FAIL;
                            cause <= CAUSE_DESKEW_RAIL;
                            pin <= first_rail;
                        end else if (all_locked) begin
                            state <= ALIGN;
                            step <= ANCHOR;
                            count <= '0;
                        end else if (timer >= timeout) begin
                            state <= FAIL;
                            cause <= CAUSE_DESKEW_TIMEOUT;
                            pin <= all_voted ? first_unlocked : first_unvoted;
                        end
                    end

                    ALIGN: begin
                        case (step)
                            ANCHOR: begin
                                // Slip the PRBS until any pin matches
                                count <= count + 7'd1;
                                if (match != 16'd0) begin
                                    step <= OFFSET;
                                    count <= '0;
                                end else if (count == 7'd126) begin
                                    state <= FAIL;
                                    cause <= CAUSE_PRBS;
                                    pin <= first_named;
                                end
                            end

                            OFFSET: begin
                                // Start the first pass half a period away, so the pins lie inside it
                                count <= count + 7'd1;
                                if (count == 7'd61) begin
                                    step <= SCAN;
                                    count <= '0;
                                    median_done <= 1'b0;
                                end
                            end

                            SCAN: begin
                                // Slip through every phase, noting where the eighth pin matched
                                // The last cycle holds the PRBS, so that a count from the last phase
                                // is seen too.
                                count <= count + 7'd1;
                                if (!median_done && found_total >= 5'd8) begin
                                    median_done <= 1'b1;
                                    median_phase <= count - 7'd1;
                                end
                                if (count == 7'd127) begin
                                    count <= '0;
                                    if (!all_found) begin
                                        state <= FAIL;
                                        cause <= CAUSE_PRBS;
                                        pin <= first_named;
                                    end else begin
                                        step <= (window_start == 7'd0) ? PLACE : APPROACH;
                                    end
                                end
                            end

                            APPROACH: begin
                                // Slip to four bits before the median pin's phase
                                if (count + 7'd1 == window_start)
                                    step <= PLACE;
                                count <= count + 7'd1;
                            end

                            PLACE: begin
                                // Give each pin the delay of the phase where it matches
                                count <= count + 7'd1;
                                if (place_delay == 4'd8) begin
                                    step <= RETURN;
                                    count <= '0;
                                end
                            end

                            RETURN: begin
                                // Step the PRBS back to the median pin's phase
                                count <= count + 7'd1;
                                if (count == 7'd4)
                                    step <= REACH;
                            end

                            default: begin
                                // Fail on the lowest pin beyond reach
                                if (named != 16'd0) begin
                                    state <= FAIL;
                                    cause <= CAUSE_REACH;
                                    pin <= first_named;
                                end else begin
                                    state <= CHECK;
                                    timer <= '0;
                                end
                            end
                        endcase
                    end

                    CHECK: begin
                        if (flags != 16'd0) begin
                            state <= FAIL;
                            cause <= CAUSE_PRBS;
                            pin <= first_named;
                        end else if (tick && timer >= 8'(check_ticks)) begin
                            state <= DONE;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
