// Slice logic top

module slice_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [127:0] q,
    input  logic [31:0]  e,
    input  logic         early,
    output logic [5:0]   ccw,
    output logic [95:0]  dcw,
    output logic         strength,
    output logic         vref_settle,
    input  logic [7:0]   address,
    input  logic [15:0]  write_data,
    input  logic         write_enable,
    output logic [15:0]  read_data,
    output logic [2:0]   state,
    output logic [2:0]   cause,
    output logic [3:0]   pin
);

    logic         train;
    logic         track;
    logic         override;
    logic         count_errors;
    logic         clear_errors;
    logic [5:0]   ui_codes;
    logic [5:0]   dcw_start;
    logic [5:0]   ccw_start;
    logic [15:0]  replica_timeout;
    logic [15:0]  deskew_timeout;
    logic [15:0]  check_cycles;
    logic [5:0]   ccw_override;
    logic [95:0]  dcw_override;
    logic         replica_restart;
    logic         replica_run;
    logic         replica_locked;
    logic         replica_rail;
    logic         filter_restart;
    logic         filter_train;
    logic         filter_track;
    logic         search_start;
    logic [15:0]  delay_load;
    logic [4:0]   delay_value;
    logic [79:0]  delay;
    logic         check_enable;
    logic [6:0]   reference_next;
    logic [15:0]  pin_locked;
    logic [15:0]  pin_rail;
    logic [15:0]  pin_voted;
    logic [15:0]  pin_searching;
    logic [15:0]  pin_found;
    logic [111:0] pin_phase;
    logic [15:0]  pin_error_now;
    logic [15:0]  pin_at_limit;
    logic [15:0]  hop_earlier;
    logic [15:0]  hop_later;
    logic [255:0] pin_errors;
    logic [7:0]   hops_earlier;
    logic [7:0]   hops_later;

    // Registers
    regs registers (
        .clk(clk),
        .rst_n(rst_n),
        .address(address),
        .write_data(write_data),
        .write_enable(write_enable),
        .read_data(read_data),
        .train(train),
        .track(track),
        .override(override),
        .count_errors(count_errors),
        .strength(strength),
        .clear_errors(clear_errors),
        .ui_codes(ui_codes),
        .dcw_start(dcw_start),
        .ccw_start(ccw_start),
        .replica_timeout(replica_timeout),
        .deskew_timeout(deskew_timeout),
        .check_cycles(check_cycles),
        .ccw_override(ccw_override),
        .dcw_override(dcw_override),
        .state(state),
        .cause(cause),
        .pin(pin),
        .replica_locked(replica_locked),
        .replica_rail(replica_rail),
        .offset_limit(pin_at_limit != 16'd0),
        .ccw(ccw),
        .dcw(dcw),
        .errors(pin_errors),
        .delay(delay),
        .phase(pin_phase),
        .hops_earlier(hops_earlier),
        .hops_later(hops_later)
    );

    // Sequencer
    train_seq sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .train(train),
        .track(track),
        .ui_codes(ui_codes),
        .replica_timeout(replica_timeout),
        .deskew_timeout(deskew_timeout),
        .check_cycles(check_cycles),
        .replica_locked(replica_locked),
        .pin_locked(pin_locked),
        .pin_rail(pin_rail),
        .pin_voted(pin_voted),
        .dcw(dcw),
        .pin_searching(pin_searching),
        .pin_found(pin_found),
        .pin_phase(pin_phase),
        .pin_error_now(pin_error_now),
        .state(state),
        .cause(cause),
        .pin(pin),
        .replica_restart(replica_restart),
        .replica_run(replica_run),
        .filter_restart(filter_restart),
        .filter_train(filter_train),
        .filter_track(filter_track),
        .search_start(search_start),
        .delay_load(delay_load),
        .delay_value(delay_value),
        .check_enable(check_enable)
    );

    // Replica loop
    replica_lock replica (
        .clk(clk),
        .rst_n(rst_n),
        .early(early),
        .restart(replica_restart),
        .start_code(ccw_start),
        .run(replica_run),
        .override(override),
        .override_code(ccw_override),
        .ccw(ccw),
        .locked(replica_locked),
        .at_rail(replica_rail)
    );

    // Reference sequence, from which every pin's phase is counted
    prbs7_gen reference (
        .clk(clk),
        .rst_n(rst_n),
        .load(1'b0),
        .seed(7'h7f),
        .slip(1'b0),
        .back(1'b0),
        .word(),
        .state(),
        .next_state(reference_next)
    );

    // Pins
    genvar p;
    generate
    for (p = 0; p < 16; p++) begin : pins
        logic [15:0] raw;
        logic [3:0]  raw_edges;
        logic [15:0] expected;

        deser_8to16 capture (
            .clk(clk),
            .rst_n(rst_n),
            .q(q[8 * p +: 8]),
            .e(e[2 * p +: 2]),
            .raw(raw),
            .raw_edges(raw_edges),
            .search_start(search_start),
            .reference_next(reference_next),
            .searching(pin_searching[p]),
            .found(pin_found[p]),
            .phase(pin_phase[7 * p +: 7]),
            .expected(expected),
            .delay_load(delay_load[p]),
            .delay_value(delay_value),
            .delay(delay[5 * p +: 5]),
            .hop_earlier(hop_earlier[p]),
            .hop_later(hop_later[p]),
            .at_limit(pin_at_limit[p])
        );

        skew_filter filter (
            .clk(clk),
            .rst_n(rst_n),
            .data(raw),
            .edges(raw_edges),
            .restart(filter_restart),
            .start_code(dcw_start),
            .train(filter_train),
            .track(filter_track),
            .override(override),
            .override_code(dcw_override[6 * p +: 6]),
            .ui_codes(ui_codes),
            .dcw(dcw[6 * p +: 6]),
            .locked(pin_locked[p]),
            .rail(pin_rail[p]),
            .voted(pin_voted[p]),
            .hop_earlier(hop_earlier[p]),
            .hop_later(hop_later[p])
        );

        prbs7_check compare (
            .clk(clk),
            .rst_n(rst_n),
            .data(raw),
            .expected(expected),
            .enable(check_enable || (state == 3'd5 && count_errors)),
            .clear(clear_errors || filter_restart),
            .error_now(pin_error_now[p]),
            .errors(pin_errors[16 * p +: 16])
        );
    end
    endgenerate

    // Hold the VREF ladders' fast-settle switches on through reset and the first cycle after it,
    // while the strobe divider starts and the samplers' first decisions kick VREF
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            vref_settle <= 1'b1;
        else
            vref_settle <= 1'b0;
    end

    // Count hops for the status
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hops_earlier <= '0;
            hops_later <= '0;
        end else if (filter_restart) begin
            hops_earlier <= '0;
            hops_later <= '0;
        end else begin
            if (hop_earlier != 16'd0 && hops_earlier != 8'hff)
                hops_earlier <= hops_earlier + 8'd1;
            if (hop_later != 16'd0 && hops_later != 8'hff)
                hops_later <= hops_later + 8'd1;
        end
    end

endmodule
