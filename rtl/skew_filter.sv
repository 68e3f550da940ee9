// Per-pin skew filter

module skew_filter #(
    parameter int RAIL_MARGIN = 2,
    parameter int WINDOW_VOTES = 1024,
    parameter int THRESHOLD = 100,
    parameter int REVERSAL_PASSES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic [3:0]  edges,
    input  logic        restart,
    input  logic [5:0]  start_code,
    input  logic        train,
    input  logic        track,
    input  logic        override,
    input  logic [5:0]  override_code,
    input  logic [5:0]  ui_codes,
    output logic [5:0]  dcw,
    output logic        locked,
    output logic        rail,
    output logic        voted,
    output logic        hop_earlier,
    output logic        hop_later
);

    logic signed [3:0]  net;
    logic [2:0]         votes;
    logic signed [3:0]  held_net;
    logic [2:0]         held_votes;
    logic signed [4:0]  train_sum;
    logic signed [11:0] window_sum;
    localparam logic signed [11:0] LIMIT = 12'(THRESHOLD);
    logic [10:0]        window_count;
    logic signed [11:0] sum;
    logic [10:0]        count;
    logic               last_up;
    logic               last_valid;
    logic [5:0]         passes;
    logic               was_training;
    logic               pass_up;
    logic               pass_down;
    logic               reversal;
    logic               step_ok;
    logic               up;
    logic               hop;
    logic [6:0]         step_offset;
    logic [6:0]         moved;
    logic               step_valid;
    logic               step_up;
    logic               step_hop;

    // Vote on each edge bit between two differing data bits
    // An edge bit equal to the earlier bit means the clocks are early, so DCW must rise.
    always_comb begin
        net = '0;
        votes = '0;
        for (int k = 0; k < 4; k++) begin
            if (data[4 * k] != data[4 * k + 1]) begin
                votes = votes + 3'd1;
                if (edges[k] == data[4 * k])
                    net = net + 4'sd1;
                else
                    net = net - 4'sd1;
            end
        end
    end

    // Form the training and tracking sums
    // Training and tracking never run at once, so they share their registers: the net vote sum,
    // the vote count, the last step's direction and the count of reversals or passes. The
    // registers clear when training ends, so that tracking starts from a fresh window. The
    // training sum stays within +-11, so its five bits are the low bits of the shared sum. The
    // sums take each word's votes a cycle late from a register, which keeps the vote logic out of
    // the step's path.
    assign window_sum = sum + 12'(held_net);
    assign train_sum = window_sum[4:0];
    assign window_count = count + 11'(held_votes);
    assign pass_up = window_sum >= LIMIT;
    assign pass_down = window_sum <= -LIMIT;
    assign reversal = last_valid && (pass_up != last_up);
    assign step_ok = !reversal || (passes >= 6'(REVERSAL_PASSES - 1));

    // Choose the step's direction, and a hop of one UI of codes near a rail
    always_comb begin
        if (train) begin
            up = (train_sum >= 5'sd8 || train_sum <= -5'sd8) ? (train_sum >= 5'sd8) : (dcw != 6'd63);
            hop = 1'b0;
        end else begin
            up = pass_up;
            hop = pass_up ? (dcw >= 6'(63 - RAIL_MARGIN)) : (dcw <= 6'(RAIL_MARGIN));
        end
    end

    // Move DCW one cycle after the step is chosen
    // Every step shares one adder. Its seventh bit is set where a hop would leave the range.
    // The request carries its own offset, so that the adder starts from this pin's registers and
    // not from the shared UI register across the die.
    assign moved = (step_up != step_hop) ? {1'b0, dcw} + step_offset : {1'b0, dcw} - step_offset;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dcw <= 6'd32;
            sum <= '0;
            count <= '0;
            last_up <= 1'b0;
            last_valid <= 1'b0;
            passes <= '0;
            was_training <= 1'b0;
            locked <= 1'b0;
            rail <= 1'b0;
            voted <= 1'b0;
            hop_earlier <= 1'b0;
            hop_later <= 1'b0;
            step_valid <= 1'b0;
            step_up <= 1'b0;
            step_hop <= 1'b0;
            step_offset <= 7'd1;
            held_net <= '0;
            held_votes <= '0;
        end else begin
            hop_earlier <= 1'b0;
            hop_later <= 1'b0;
            step_valid <= 1'b0;
            step_up <= up;
            step_hop <= hop;
            step_offset <= hop ? {1'b0, ui_codes} : 7'd1;
            held_net <= net;
            held_votes <= votes;
            was_training <= train;

            // Apply the step requested in the previous cycle
            // A decision reads DCW for its rail and hop checks, which a pending request has not
            // moved yet. Two steps are never chosen in consecutive cycles, so no decision meets a
            // pending request. Every training step clears the sum and the next needs 8 net votes at
            // most 4 a cycle, and a tracking step needs 100.
            if (step_valid && !moved[6] && !restart && !override) begin
                dcw <= moved[5:0];
                hop_earlier <= step_hop && step_up;
                hop_later <= step_hop && !step_up;
            end

            if (restart || override) begin
                // Load the start or override code
                dcw <= override ? override_code : start_code;
                sum <= '0;
                count <= '0;
                last_valid <= 1'b0;
                passes <= '0;
                locked <= 1'b0;
                rail <= 1'b0;
                voted <= 1'b0;
            end else if (train) begin
                // Step on eight net votes while training
                // A pin whose rising and falling crossings straddle a code gets early and late
                // votes in equal numbers and never steps, so 512 votes without a step also count as
                // lock. Random balanced votes leave the +-8 band long before that. A pin that has
                // not stepped yet may instead sit half a UI off, with its data samplers between
                // the rising and falling crossings, where the balance is unstable, so it takes one
                // step instead and lets the votes decide.
                if (held_votes != 3'd0)
                    voted <= 1'b1;
                if (train_sum >= 5'sd8 || train_sum <= -5'sd8) begin
                    sum <= '0;
                    count <= '0;
                    if (train_sum >= 5'sd8 && dcw == 6'd63 || train_sum <= -5'sd8 && dcw == 6'd0) begin
                        rail <= 1'b1;
                    end else begin
                        step_valid <= 1'b1;
                        if (last_valid && last_up != (train_sum >= 5'sd8) && passes != 6'd4)
                            passes <= passes + 6'd1;
                        if (last_valid && last_up != (train_sum >= 5'sd8) && passes >= 6'd3)
                            locked <= 1'b1;
                        last_up <= (train_sum >= 5'sd8);
                        last_valid <= 1'b1;
                    end
                end else begin
                    if (count >= 11'd512 && last_valid) begin
                        sum <= window_sum;
                        locked <= 1'b1;
                    end else if (count >= 11'd512) begin
                        step_valid <= 1'b1;
                        last_up <= (dcw != 6'd63);
                        last_valid <= 1'b1;
                        sum <= '0;
                        count <= '0;
                    end else begin
                        sum <= window_sum;
                        count <= window_count;
                    end
                end
            end else if (was_training) begin
                // Start tracking from a fresh window
                sum <= '0;
                count <= '0;
                last_valid <= 1'b0;
                passes <= '0;
            end else if (track) begin
                // Step through the dead band after training
                // A step back to the code just left needs the threshold passed in 8 windows in a
                // row, so a crossing that lies between two codes does not make the code dither.
                if (held_votes != 3'd0)
                    voted <= 1'b1;
                if (pass_up || pass_down) begin
                    sum <= '0;
                    count <= '0;
                    if (step_ok) begin
                        passes <= '0;
                        last_up <= pass_up;
                        last_valid <= 1'b1;
                        step_valid <= 1'b1;
                    end else begin
                        passes <= passes + 6'd1;
                    end
                end else if (window_count >= 11'(WINDOW_VOTES)) begin
                    sum <= '0;
                    count <= '0;
                    passes <= '0;
                end else begin
                    sum <= window_sum;
                    count <= window_count;
                end
            end
        end
    end

endmodule
