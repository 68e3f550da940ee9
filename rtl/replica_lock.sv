// Replica line lock

module replica_lock #(
    parameter int WINDOW_VOTES = 1024,
    parameter int THRESHOLD = 100,
    parameter int REVERSAL_PASSES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       restart,
    input  logic [5:0] start_code,
    input  logic       run,
    input  logic       override,
    input  logic [5:0] override_code,
    output logic [5:0] ccw,
    output logic       locked,
    output logic       at_rail
);

    logic        early_meta;
    logic        early_sync;
    logic [2:0]  divider;
    logic        vote_now;
    logic        last_up;
    logic        last_valid;
    logic [2:0]  reversals;
    logic signed [7:0] window_net;
    logic [9:0]  window_votes;
    logic signed [7:0] window_sum;
    localparam logic signed [7:0] LIMIT = 8'(THRESHOLD);
    logic        pass_up;
    logic        pass_down;
    logic        track_last_up;
    logic        track_last_valid;
    logic [2:0]  reversal_passes;
    logic        step_ok;

    // Synchronise the static early level
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_meta <= 1'b0;
            early_sync <= 1'b0;
        end else begin
            early_meta <= early;
            early_sync <= early_meta;
        end
    end

    // Vote once every eight cycles
    assign vote_now = (divider == 3'd7);
    assign window_sum = window_net + (early_sync ? 8'sd1 : -8'sd1);
    assign pass_up = window_sum >= LIMIT;
    assign pass_down = window_sum <= -LIMIT;
    assign step_ok = !track_last_valid || (pass_up == track_last_up) ||
                     (reversal_passes >= 3'(REVERSAL_PASSES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ccw <= 6'd32;
            divider <= '0;
            last_up <= 1'b0;
            last_valid <= 1'b0;
            reversals <= '0;
            locked <= 1'b0;
            at_rail <= 1'b0;
            window_net <= '0;
            window_votes <= '0;
            track_last_up <= 1'b0;
            track_last_valid <= 1'b0;
            reversal_passes <= '0;
        end else if (restart || override) begin
            // Load the start or override code
            ccw <= override ? override_code : start_code;
            divider <= '0;
            last_valid <= 1'b0;
            reversals <= '0;
            locked <= 1'b0;
            at_rail <= 1'b0;
            window_net <= '0;
            window_votes <= '0;
            track_last_valid <= 1'b0;
            reversal_passes <= '0;
        end else if (run) begin
            divider <= divider + 3'd1;
            if (vote_now && !locked) begin
                // Step every vote until four reversals
                if (early_sync && ccw == 6'd63 || !early_sync && ccw == 6'd0) begin
                    at_rail <= 1'b1;
                end else begin
                    at_rail <= 1'b0;
                    ccw <= early_sync ? ccw + 6'd1 : ccw - 6'd1;
                    if (last_valid && last_up != early_sync)
                        reversals <= reversals + 3'd1;
                    if (last_valid && last_up != early_sync && reversals == 3'd3)
                        locked <= 1'b1;
                    last_up <= early_sync;
                    last_valid <= 1'b1;
                end
            end else if (vote_now) begin
                // Track through the dead band after lock
                if (pass_up || pass_down) begin
                    window_net <= '0;
                    window_votes <= '0;
                    if (step_ok) begin
                        reversal_passes <= '0;
                        track_last_up <= pass_up;
                        track_last_valid <= 1'b1;
                        if (pass_up && ccw != 6'd63)
                            ccw <= ccw + 6'd1;
                        else if (pass_down && ccw != 6'd0)
                            ccw <= ccw - 6'd1;
                    end else begin
                        reversal_passes <= reversal_passes + 3'd1;
                    end
                end else if (window_votes == 10'(WINDOW_VOTES - 1)) begin
                    window_net <= '0;
                    window_votes <= '0;
                    reversal_passes <= '0;
                end else begin
                    window_net <= window_sum;
                    window_votes <= window_votes + 10'd1;
                end
            end
        end
    end

endmodule
