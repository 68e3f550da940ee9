// Skew filter of the sixteen pins

module skew_filter #(
    parameter int RAIL_MARGIN = 2,
    parameter int WINDOW_PASSES = 32,
    parameter int LOCK_PASSES = 16,
    parameter int THRESHOLD = 100,
    parameter int REVERSAL_PASSES = 8
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [255:0] words,
    input  logic [63:0]  edges,
    input  logic [47:0]  delays,
    input  logic         restart,
    input  logic         preset,
    input  logic [5:0]   start_code,
    input  logic         train,
    input  logic         track,
    input  logic         override,
    input  logic         override_write,
    input  logic [3:0]   override_pin,
    input  logic [5:0]   override_code,
    input  logic [5:0]   ui_codes,
    input  logic [2:0]   hop_word,
    output logic [95:0]  dcw,
    output logic         tick,
    output logic [15:0]  hold_check,
    output logic [15:0]  shift,
    output logic [2:0]   shift_delay,
    output logic         all_locked,
    output logic         all_voted,
    output logic         any_rail,
    output logic [3:0]   first_rail,
    output logic [3:0]   first_unvoted,
    output logic [3:0]   first_unlocked,
    output logic         at_limit,
    output logic [7:0]   hops_earlier,
    output logic [7:0]   hops_later
);

    localparam logic signed [8:0] LIMIT = 9'(THRESHOLD);

    logic [3:0]          visit;
    logic [15:0][7:0]    net;

    // Pin state, one entry a pin, read at the head and written at the tail
    logic [15:0][7:0]    sums;
    logic [15:0][2:0]    passes;
    logic [15:0]         last_up;
    logic [15:0]         last_valid;
    logic [15:0]         locked;
    logic [15:0]         voted;
    logic [15:0]         stepped;

    logic [7:0]          head_sum;
    logic [2:0]          head_passes;
    logic                head_last_up;
    logic                head_last_valid;
    logic                head_locked;
    logic                head_voted;
    logic                head_stepped;

    logic [271:0]        visit_choices;
    logic [16:0]         visit_chosen;
    logic [4:0]          window_pass;
    logic                window_end;
    logic                lock_end;

    // Visited pin, one cycle after its selection
    logic [3:0]          pin;
    logic signed [7:0]   pin_net;
    logic                pin_voting;
    logic [5:0]          pin_dcw;
    logic [2:0]          pin_delay;

    // New entry of the visited pin
    logic signed [8:0]   window_sum;
    logic [7:0]          kept_sum;
    logic [7:0]          new_sum;
    logic [2:0]          new_passes;
    logic                new_last_up;
    logic                new_last_valid;
    logic                new_locked;
    logic                new_rail;
    logic                new_voted;
    logic                new_stepped;

    // Step of the visited pin
    logic                step;
    logic                up;
    logic                hop;
    logic [8:0]          magnitude;
    logic [2:0]          stride;
    logic [6:0]          offset;
    logic [6:0]          moved;
    logic                blocked;
    logic                reversal;
    logic                pass_up;
    logic                pass_down;

    // Code write, registered before it reaches the pins
    logic                code_write;
    logic [3:0]          code_pin;
    logic [5:0]          code_value;
    logic                write_valid;
    logic [3:0]          write_pin;
    logic [5:0]          write_value;
    logic                write_hop;
    logic                write_up;
    logic [2:0]          write_delay;

    // Hop in flight
    logic                hop_busy;
    logic [3:0]          hop_pin;
    logic [2:0]          hop_delay;
    logic [3:0]          hop_age;
    logic [3:0]          landing;
    logic                landed;

    // Sweep of one pass over the pins
    logic                sweep_locked;
    logic                sweep_voted;
    logic                sweep_rail;
    logic [3:0]          sweep_first_rail;
    logic                sweep_unvoted_seen;
    logic [3:0]          sweep_first_unvoted;
    logic                sweep_unlocked_seen;
    logic [3:0]          sweep_first_unlocked;

    // Add up the votes of each pin between visits
    // A vote counts where the two data bits around an edge bit differ. An edge bit equal to the
    // earlier bit means the clocks are early, so DCW must rise. Each pin adds its net vote every
    // cycle and hands the sum over when the datapath visits it, so no vote is lost by the sharing.
    for (genvar p = 0; p < 16; p++) begin : pins
        logic signed [3:0] word_net;

        always_comb begin
            word_net = '0;
            for (int k = 0; k < 4; k++) begin
                if (words[16 * p + 4 * k] != words[16 * p + 4 * k + 1]) begin
                    if (edges[4 * p + k] == words[16 * p + 4 * k])
                        word_net = word_net + 4'sd1;
                    else
                        word_net = word_net - 4'sd1;
                end
            end
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                net[p] <= '0;
            else if (visit == 4'(p))
                net[p] <= 8'(word_net);
            else
                net[p] <= net[p] + 8'(word_net);
        end
    end

    // Select the visited pin
    for (genvar p = 0; p < 16; p++) begin : visited
        assign visit_choices[17 * p +: 17] = {delays[3 * p +: 3], dcw[6 * p +: 6], net[p]};
    end

    select16 #(.WIDTH(17)) visit_select (
        .choices(visit_choices),
        .select(visit),
        .chosen(visit_chosen)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            visit <= '0;
            pin <= '0;
            pin_net <= '0;
            pin_dcw <= '0;
            pin_delay <= '0;
        end else begin
            visit <= visit + 4'd1;
            pin <= visit;
            {pin_delay, pin_dcw, pin_net} <= visit_chosen;
        end
    end

    // Count time in passes over the pins
    // Windows are common to all pins, start when training or tracking starts, and end at each pin's
    // visit in the pass where the count wraps, so that a pin votes through a whole window before it
    // is judged.
    assign tick = (visit == 4'd15);
    assign window_end = (window_pass == 5'(WINDOW_PASSES - 1));
    assign lock_end = (window_pass[3:0] == 4'(LOCK_PASSES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            window_pass <= '0;
        else if (!(train || track) || override)
            window_pass <= '0;
        else if (pin == 4'd15)
            window_pass <= window_pass + 5'd1;
    end

    // Take a nonzero net vote as a sign of transitions
    // A pin with votes shows a nonzero net at some visit within a few passes, and an idle pin never does.
    assign pin_voting = (pin_net != 8'd0);

    // Read the head entry
    assign head_sum = sums[0];
    assign head_passes = passes[0];
    assign head_last_up = last_up[0];
    assign head_last_valid = last_valid[0];
    assign head_locked = locked[0];
    assign head_voted = voted[0];
    assign head_stepped = stepped[0];

    // Add the visit's votes to the pin's window
    // A window of 32 passes holds about 1,024 votes of PRBS7, and a pin without transitions holds its
    // code because its sum stays at zero.
    assign window_sum = 9'($signed(head_sum)) + 9'(pin_net);
    assign kept_sum = window_sum[7:0];
    assign pass_up = window_sum >= LIMIT;
    assign pass_down = window_sum <= -LIMIT;
    assign reversal = head_last_valid && (pass_up != head_last_up);

    // Choose the step
    // Training steps on eight net votes or more. A pin that has voted but never stepped by the end
    // of a 16-pass lock window may sit half a UI off, between the rising and falling crossings where
    // the balance is unstable, so it takes one step and lets the votes decide. A pin that has stepped
    // before and not in the whole window straddles a code and counts as locked. Tracking steps when
    // the window's net vote passes the threshold, and a step back to the code just left needs it
    // passed in eight windows in a row.
    always_comb begin
        new_sum = head_sum;
        new_passes = head_passes;
        new_last_up = head_last_up;
        new_last_valid = head_last_valid;
        new_locked = head_locked;
        new_rail = 1'b0;
        new_voted = head_voted || pin_voting;
        new_stepped = head_stepped;
        step = 1'b0;
        up = 1'b0;
        hop = 1'b0;

        if (!(train || track) || override) begin
            new_sum = '0;
            new_passes = '0;
            new_last_valid = 1'b0;
            new_locked = 1'b0;
            new_voted = 1'b0;
            new_stepped = 1'b0;
        end else if (train) begin
            if (window_sum >= 9'sd8 || window_sum <= -9'sd8) begin
                new_sum = '0;
                up = window_sum >= 9'sd8;
                if (up && pin_dcw == 6'd63 || !up && pin_dcw == 6'd0) begin
                    new_rail = 1'b1;
                end else begin
                    step = 1'b1;
                    new_stepped = 1'b1;
                    if (head_last_valid && head_last_up != up && head_passes != 3'd4)
                        new_passes = head_passes + 3'd1;
                    if (head_last_valid && head_last_up != up && head_passes >= 3'd3)
                        new_locked = 1'b1;
                    new_last_up = up;
                    new_last_valid = 1'b1;
                end
            end else if (lock_end && new_voted && !head_stepped && head_last_valid) begin
                new_sum = kept_sum;
                new_locked = 1'b1;
            end else if (lock_end && new_voted && !head_last_valid) begin
                up = pin_dcw != 6'd63;
                step = 1'b1;
                new_last_up = up;
                new_last_valid = 1'b1;
                new_sum = '0;
            end else begin
                new_sum = kept_sum;
            end
            if (lock_end && !step)
                new_stepped = 1'b0;
        end else begin
            if (pass_up || pass_down) begin
                new_sum = '0;
                if (!reversal || head_passes >= 3'(REVERSAL_PASSES - 1)) begin
                    new_passes = '0;
                    new_last_up = pass_up;
                    new_last_valid = 1'b1;
                    step = 1'b1;
                    up = pass_up;
                    hop = pass_up ? (pin_dcw >= 6'(63 - RAIL_MARGIN)) : (pin_dcw <= 6'(RAIL_MARGIN));
                end else begin
                    new_passes = head_passes + 3'd1;
                end
            end else if (window_end) begin
                new_sum = '0;
                new_passes = '0;
            end else begin
                new_sum = kept_sum;
            end
        end
    end

    // Take a step of one code per eight net votes while training, up to four codes
    // Longer steps end at the pin's first reversal, because votes saturate a few picoseconds from the
    // crossing and a long step there overshoots it. They are also left to pins away from the rails, so
    // that a pin still reaches a rail exactly.
    assign magnitude = window_sum[8] ? 9'(-window_sum) : 9'(window_sum);
    assign stride = (!train || head_passes != 3'd0 || pin_dcw < 6'd8 || pin_dcw > 6'd55) ? 3'd1 :
                    (magnitude >= 9'd32) ? 3'd4 : (magnitude >= 9'd16) ? 3'd2 : 3'd1;

    // Move DCW by one code, or by one UI of codes toward the middle near a rail
    // A hop toward earlier sampling repeats a bit and one toward later sampling loses one, so a hop
    // needs room in the pin's alignment delay, and waits while another pin's hop is in flight. The
    // seventh bit of the move is set where it would leave the range.
    assign offset = hop ? {1'b0, ui_codes} : 7'(stride);
    assign moved = (up != hop) ? {1'b0, pin_dcw} + offset : {1'b0, pin_dcw} - offset;
    assign blocked = moved[6] || (hop && (hop_busy || write_hop || (up ? pin_delay == 3'd0 : pin_delay == 3'd7)));

    // Advance the pin state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sums <= '0;
            passes <= '0;
            last_up <= '0;
            last_valid <= '0;
            locked <= '0;
            voted <= '0;
            stepped <= '0;
        end else begin
            sums <= {new_sum, sums[15:1]};
            passes <= {new_passes, passes[15:1]};
            last_up <= {new_last_up, last_up[15:1]};
            last_valid <= {new_last_valid, last_valid[15:1]};
            locked <= {new_locked, locked[15:1]};
            voted <= {new_voted, voted[15:1]};
            stepped <= {new_stepped, stepped[15:1]};
        end
    end

    // Write the codes
    // Before training each visit loads the start code. A register write in override mode takes the
    // shared value path, and the datapath never writes in override mode. The write is registered
    // once more, so that the decision and the wires to the pins each get a cycle.
    assign code_write = override ? override_write : (preset || step && !blocked);
    assign code_pin = override ? override_pin : pin;
    assign code_value = override ? override_code : preset ? start_code : moved[5:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_valid <= 1'b0;
            write_pin <= '0;
            write_value <= '0;
            write_hop <= 1'b0;
            write_up <= 1'b0;
            write_delay <= '0;
        end else begin
            write_valid <= code_write;
            write_pin <= code_pin;
            write_value <= code_value;
            write_hop <= !override && step && hop && !blocked;
            write_up <= up;
            write_delay <= up ? pin_delay - 3'd1 : pin_delay + 3'd1;
        end
    end

    for (genvar p = 0; p < 16; p++) begin : codes
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                dcw[6 * p +: 6] <= 6'd32;
            else if (write_valid && write_pin == 4'(p))
                dcw[6 * p +: 6] <= write_value;
        end
    end

    // Follow a hop to the word where the new code lands
    // Word 1 is the one taken at the first rising edge after the code moves. The repeated or lost
    // bit falls in word hop_word of the captured words, which is word hop_word or the next one after
    // the pin's alignment delay. Both are left unchecked, and the alignment moves by one bit from
    // the second on.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hop_busy <= 1'b0;
            hop_pin <= '0;
            hop_delay <= '0;
            hop_age <= '0;
            at_limit <= 1'b0;
            hops_earlier <= '0;
            hops_later <= '0;
        end else if (restart) begin
            hop_busy <= 1'b0;
            at_limit <= 1'b0;
            hops_earlier <= '0;
            hops_later <= '0;
        end else begin
            if (hop_busy) begin
                hop_age <= hop_age + 4'd1;
                if (hop_age == landing + 4'd1)
                    hop_busy <= 1'b0;
            end
            if (!override && step && hop && blocked && !moved[6] && !hop_busy && !write_hop)
                at_limit <= 1'b1;
            if (write_hop) begin
                hop_busy <= 1'b1;
                hop_pin <= write_pin;
                hop_delay <= write_delay;
                hop_age <= '0;
                if (write_up && hops_earlier != 8'hff)
                    hops_earlier <= hops_earlier + 8'd1;
                if (!write_up && hops_later != 8'hff)
                    hops_later <= hops_later + 8'd1;
            end
        end
    end

    assign landing = (hop_word == 3'd0) ? 4'd1 : 4'(hop_word);
    assign landed = (hop_age == landing);

    for (genvar p = 0; p < 16; p++) begin : hops
        logic mine;

        assign mine = hop_busy && hop_pin == 4'(p);
        assign hold_check[p] = mine && (landed || hop_age == landing + 4'd1);
        assign shift[p] = mine && landed;
    end

    assign shift_delay = hop_delay;

    // Sum up each pass over the pins for the sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sweep_locked <= 1'b1;
            sweep_voted <= 1'b1;
            sweep_rail <= 1'b0;
            sweep_first_rail <= '0;
            sweep_unvoted_seen <= 1'b0;
            sweep_first_unvoted <= '0;
            sweep_unlocked_seen <= 1'b0;
            sweep_first_unlocked <= '0;
            all_locked <= 1'b0;
            all_voted <= 1'b0;
            any_rail <= 1'b0;
            first_rail <= '0;
            first_unvoted <= '0;
            first_unlocked <= '0;
        end else begin
            if (pin == 4'd0) begin
                sweep_locked <= new_locked;
                sweep_voted <= new_voted;
                sweep_rail <= new_rail;
                sweep_first_rail <= '0;
                sweep_unvoted_seen <= !new_voted;
                sweep_first_unvoted <= '0;
                sweep_unlocked_seen <= !new_locked;
                sweep_first_unlocked <= '0;
            end else begin
                sweep_locked <= sweep_locked && new_locked;
                sweep_voted <= sweep_voted && new_voted;
                if (new_rail && !sweep_rail) begin
                    sweep_rail <= 1'b1;
                    sweep_first_rail <= pin;
                end
                if (!new_voted && !sweep_unvoted_seen) begin
                    sweep_unvoted_seen <= 1'b1;
                    sweep_first_unvoted <= pin;
                end
                if (!new_locked && !sweep_unlocked_seen) begin
                    sweep_unlocked_seen <= 1'b1;
                    sweep_first_unlocked <= pin;
                end
            end

            // Publish the pass that ends with pin 15
            if (restart) begin
                all_locked <= 1'b0;
                all_voted <= 1'b0;
                any_rail <= 1'b0;
            end else if (pin == 4'd15) begin
                all_locked <= sweep_locked && new_locked;
                all_voted <= sweep_voted && new_voted;
                any_rail <= sweep_rail || new_rail;
                first_rail <= sweep_rail ? sweep_first_rail : pin;
                first_unvoted <= (sweep_unvoted_seen || new_voted) ? sweep_first_unvoted : pin;
                first_unlocked <= (sweep_unlocked_seen || new_locked) ? sweep_first_unlocked : pin;
            end
        end
    end

endmodule
