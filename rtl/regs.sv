// Register block

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,
    output logic        train,
    output logic        track,
    output logic        override,
    output logic        count_errors,
    output logic        strength,
    output logic        clear_errors,
    output logic [5:0]  ui_codes,
    output logic [5:0]  dcw_start,
    output logic [5:0]  ccw_start,
    output logic [7:0]  replica_timeout,
    output logic [7:0]  deskew_timeout,
    output logic [3:0]  check_ticks,
    output logic [5:0]  ccw_override,
    output logic [3:0]  pin_select,
    output logic [2:0]  hop_word,
    output logic        dcw_write,
    input  logic [2:0]  state,
    input  logic [2:0]  cause,
    input  logic [3:0]  pin,
    input  logic        replica_locked,
    input  logic        replica_rail,
    input  logic        offset_limit,
    input  logic [5:0]  ccw,
    input  logic [5:0]  pin_dcw,
    input  logic [2:0]  pin_delay,
    input  logic [15:0] errors,
    input  logic [15:0] flags,
    input  logic [7:0]  hops_earlier,
    input  logic [7:0]  hops_later
);

    localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, CCW = 8'h02, UI_CODES = 8'h03,
                           START = 8'h04, REPLICA_TIMEOUT = 8'h05, DESKEW_TIMEOUT = 8'h06,
                           CHECK_TIME = 8'h07, HOPS = 8'h08, PIN = 8'h09, DCW = 8'h0a,
                           DELAY = 8'h0b, ERRORS = 8'h0c, ERROR_FLAGS = 8'h0d, HOP_WORD = 8'h0e;

    logic [3:0]   read_address;
    logic [15:0]  read_value;
    logic [255:0] readable;

    // Write the control and setting registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train <= 1'b0;
            track <= 1'b1;
            override <= 1'b0;
            count_errors <= 1'b1;
            strength <= 1'b0;
            clear_errors <= 1'b0;
            ui_codes <= 6'd45;
            dcw_start <= 6'd32;
            ccw_start <= 6'd32;
            replica_timeout <= 8'd64;
            deskew_timeout <= 8'd128;
            check_ticks <= 4'd4;
            ccw_override <= 6'd32;
            pin_select <= '0;
            hop_word <= 3'd2;
        end else begin
            clear_errors <= 1'b0;
            if (write_enable) begin
                case (address)
                    CONTROL: begin
                        train <= write_data[0];
                        track <= write_data[1];
                        override <= write_data[2];
                        count_errors <= write_data[3];
                        strength <= write_data[4];
                        clear_errors <= write_data[5];
                    end
                    CCW: ccw_override <= write_data[5:0];
                    UI_CODES: ui_codes <= write_data[5:0];
                    START: begin
                        dcw_start <= write_data[5:0];
                        ccw_start <= write_data[13:8];
                    end
                    REPLICA_TIMEOUT: replica_timeout <= write_data[7:0];
                    DESKEW_TIMEOUT: deskew_timeout <= write_data[7:0];
                    CHECK_TIME: check_ticks <= write_data[3:0];
                    PIN: pin_select <= write_data[3:0];
                    HOP_WORD: hop_word <= write_data[2:0];
                    default: ;
                endcase
            end
        end
    end

    assign dcw_write = write_enable && (address == DCW);

    // Read back registers, codes and counters
    // The address is registered first, so that the selection runs from register to register.
    // A read takes two cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_address <= '0;
            read_data <= '0;
        end else begin
            read_address <= (address[7:4] == 4'd0) ? address[3:0] : 4'hf;
            read_data <= read_value;
        end
    end

    assign readable = {
        16'd0,
        {13'd0, hop_word},
        flags,
        errors,
        {13'd0, pin_delay},
        {10'd0, pin_dcw},
        {12'd0, pin_select},
        {hops_later, hops_earlier},
        {12'd0, check_ticks},
        {8'd0, deskew_timeout},
        {8'd0, replica_timeout},
        {2'd0, ccw_start, 2'd0, dcw_start},
        {10'd0, ui_codes},
        {10'd0, ccw},
        {3'd0, offset_limit, replica_rail, replica_locked, pin, cause, state},
        {11'd0, strength, count_errors, override, track, train}
    };

    select16 #(.WIDTH(16)) read_select (
        .choices(readable),
        .select(read_address),
        .chosen(read_value)
    );

endmodule
