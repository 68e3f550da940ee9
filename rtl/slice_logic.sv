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
    output logic [255:0] data,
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
    logic [7:0]   replica_timeout;
    logic [7:0]   deskew_timeout;
    logic [3:0]   check_ticks;
    logic         tick;
    logic         back;
    logic         placing;
    logic [5:0]   ccw_override;
    logic [3:0]   pin_select;
    logic [2:0]   hop_word;
    logic [143:0] pin_choices;
    logic [5:0]   pin_dcw;
    logic [2:0]   pin_delay;
    logic         dcw_write;
    logic         replica_restart;
    logic         replica_run;
    logic         replica_locked;
    logic         replica_rail;
    logic         filter_restart;
    logic         filter_preset;
    logic         filter_train;
    logic         filter_track;
    logic         check_enable;
    logic         slip;
    logic         scanning;
    logic [3:0]   place_delay;
    logic [15:0]  expected;
    logic [255:0] words;
    logic [63:0]  edges;
    logic [255:0] agree;
    logic [15:0]  error_now;
    logic [15:0]  match;
    logic [15:0]  found;
    logic [15:0]  beyond;
    logic [47:0]  delays;
    logic [15:0]  hold_check;
    logic [15:0]  shift;
    logic [2:0]   shift_delay;
    logic         all_locked;
    logic         all_voted;
    logic         any_rail;
    logic [3:0]   first_rail;
    logic [3:0]   first_unvoted;
    logic [3:0]   first_unlocked;
    logic         at_limit;
    logic [7:0]   hops_earlier;
    logic [7:0]   hops_later;
    logic [15:0]  flags;
    logic [15:0]  errors;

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
        .check_ticks(check_ticks),
        .ccw_override(ccw_override),
        .pin_select(pin_select),
        .hop_word(hop_word),
        .dcw_write(dcw_write),
        .state(state),
        .cause(cause),
        .pin(pin),
        .replica_locked(replica_locked),
        .replica_rail(replica_rail),
        .offset_limit(at_limit),
        .ccw(ccw),
        .pin_dcw(pin_dcw),
        .pin_delay(pin_delay),
        .errors(errors),
        .flags(flags),
        .hops_earlier(hops_earlier),
        .hops_later(hops_later)
    );

    // Select one pin for the registers
    for (genvar p = 0; p < 16; p++) begin : readable
        assign pin_choices[9 * p +: 9] = {delays[3 * p +: 3], dcw[6 * p +: 6]};
    end

    select16 #(.WIDTH(9)) read_select (
        .choices(pin_choices),
        .select(pin_select),
        .chosen({pin_delay, pin_dcw})
    );

    // Sequencer
    train_seq sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .train(train),
        .track(track),
        .tick(tick),
        .replica_timeout(replica_timeout),
        .deskew_timeout(deskew_timeout),
        .check_ticks(check_ticks),
        .replica_locked(replica_locked),
        .all_locked(all_locked),
        .all_voted(all_voted),
        .any_rail(any_rail),
        .first_rail(first_rail),
        .first_unvoted(first_unvoted),
        .first_unlocked(first_unlocked),
        .match(match),
        .found(found),
        .beyond(beyond),
        .flags(flags),
        .state(state),
        .cause(cause),
        .pin(pin),
        .replica_restart(replica_restart),
        .replica_run(replica_run),
        .filter_restart(filter_restart),
        .filter_preset(filter_preset),
        .filter_train(filter_train),
        .filter_track(filter_track),
        .check_enable(check_enable),
        .slip(slip),
        .back(back),
        .scanning(scanning),
        .placing(placing),
        .place_delay(place_delay)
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

    // Expected PRBS7 word of every pin
    prbs7_gen reference (
        .clk(clk),
        .rst_n(rst_n),
        .load(1'b0),
        .seed(7'h7f),
        .slip(slip),
        .back(back),
        .word(expected),
        .state(),
        .next_state()
    );

    // Pins
    for (genvar p = 0; p < 16; p++) begin : pins
        deser_8to16 capture (
            .clk(clk),
            .rst_n(rst_n),
            .q(q[8 * p +: 8]),
            .e(e[2 * p +: 2]),
            .word(words[16 * p +: 16]),
            .word_edges(edges[4 * p +: 4]),
            .expected(expected),
            .restart(filter_restart),
            .scanning(scanning),
            .placing(placing),
            .place_delay(place_delay),
            .hold_check(hold_check[p]),
            .shift(shift[p]),
            .shift_delay(shift_delay),
            .agree(agree[16 * p +: 16]),
            .error_now(error_now[p]),
            .match(match[p]),
            .found(found[p]),
            .beyond(beyond[p]),
            .delay(delays[3 * p +: 3]),
            .data(data[16 * p +: 16])
        );
    end

    // Skew filter
    skew_filter filter (
        .clk(clk),
        .rst_n(rst_n),
        .words(words),
        .edges(edges),
        .delays(delays),
        .restart(filter_restart),
        .preset(filter_preset),
        .start_code(dcw_start),
        .train(filter_train),
        .track(filter_track),
        .override(override),
        .override_write(dcw_write),
        .override_pin(pin_select),
        .override_code(write_data[5:0]),
        .ui_codes(ui_codes),
        .hop_word(hop_word),
        .dcw(dcw),
        .tick(tick),
        .hold_check(hold_check),
        .shift(shift),
        .shift_delay(shift_delay),
        .all_locked(all_locked),
        .all_voted(all_voted),
        .any_rail(any_rail),
        .first_rail(first_rail),
        .first_unvoted(first_unvoted),
        .first_unlocked(first_unlocked),
        .at_limit(at_limit),
        .hops_earlier(hops_earlier),
        .hops_later(hops_later)
    );

    // PRBS7 check
    prbs7_check compare (
        .clk(clk),
        .rst_n(rst_n),
        .error_now(error_now),
        .agree(agree),
        .hold_check(hold_check),
        .select(pin_select),
        .enable(check_enable || (state == 3'd5 && count_errors)),
        .clear(clear_errors || filter_restart),
        .flags(flags),
        .errors(errors)
    );

    // Hold the VREF ladders' fast-settle switches on through reset and the first cycle after it,
    // while the strobe divider starts and the samplers' first decisions kick VREF
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            vref_settle <= 1'b1;
        else
            vref_settle <= 1'b0;
    end

endmodule
