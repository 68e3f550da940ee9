// Register block

module regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   address,
    input  logic [15:0]  write_data,
    input  logic         write_enable,
    output logic [15:0]  read_data,
    output logic         train,
    output logic         track,
    output logic         override,
    output logic         count_errors,
    output logic         strength,
    output logic         clear_errors,
    output logic [5:0]   ui_codes,
    output logic [5:0]   dcw_start,
    output logic [5:0]   ccw_start,
    output logic [15:0]  replica_timeout,
    output logic [15:0]  deskew_timeout,
    output logic [15:0]  check_cycles,
    output logic [5:0]   ccw_override,
    output logic [95:0]  dcw_override,
    input  logic [2:0]   state,
    input  logic [2:0]   cause,
    input  logic [3:0]   pin,
    input  logic         replica_locked,
    input  logic         replica_rail,
    input  logic         offset_limit,
    input  logic [5:0]   ccw,
    input  logic [95:0]  dcw,
    input  logic [255:0] errors,
    input  logic [79:0]  delay,
    input  logic [111:0] phase,
    input  logic [7:0]   hops_earlier,
    input  logic [7:0]   hops_later
);

    localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, CCW = 8'h02, UI_CODES = 8'h03,
                           START = 8'h04, REPLICA_TIMEOUT = 8'h05, DESKEW_TIMEOUT = 8'h06,
                           CHECK_CYCLES = 8'h07, HOPS = 8'h08, DCW = 8'h10, ERRORS = 8'h20,
                           OFFSET = 8'h30;

    logic [7:0]  read_address;
    logic [15:0] read_value;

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
            replica_timeout <= 16'd1024;
            deskew_timeout <= 16'd2048;
            check_cycles <= 16'd64;
            ccw_override <= 6'd32;
            dcw_override <= {16{6'd32}};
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
                    REPLICA_TIMEOUT: replica_timeout <= write_data;
                    DESKEW_TIMEOUT: deskew_timeout <= write_data;
                    CHECK_CYCLES: check_cycles <= write_data;
                    default: begin
                        if (address[7:4] == DCW[7:4])
                            dcw_override[6 * address[3:0] +: 6] <= write_data[5:0];
                    end
                endcase
            end
        end
    end

    // Read back registers, codes and counters
    // The address is registered first, so that the wide selection runs from register to register
    // and neither from the port nor to it. A read takes two cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_address <= '0;
            read_data <= '0;
        end else begin
            read_address <= address;
            read_data <= read_value;
        end
    end

    always_comb begin
        case (read_address[7:4])
            DCW[7:4]: read_value = {10'd0, dcw[6 * read_address[3:0] +: 6]};
            ERRORS[7:4]: read_value = errors[16 * read_address[3:0] +: 16];
            OFFSET[7:4]: read_value = {1'b0, phase[7 * read_address[3:0] +: 7], 3'd0,
                                      delay[5 * read_address[3:0] +: 5]};
            default: begin
                case (read_address)
                    CONTROL: read_value = {11'd0, strength, count_errors, override, track, train};
                    STATUS: read_value = {3'd0, offset_limit, replica_rail, replica_locked, pin,
                                         cause, state};
                    CCW: read_value = {10'd0, ccw};
                    UI_CODES: read_value = {10'd0, ui_codes};
                    START: read_value = {2'd0, ccw_start, 2'd0, dcw_start};
                    REPLICA_TIMEOUT: read_value = replica_timeout;
                    DESKEW_TIMEOUT: read_value = deskew_timeout;
                    CHECK_CYCLES: read_value = check_cycles;
                    HOPS: read_value = {hops_later, hops_earlier};
                    default: read_value = '0;
                endcase
            end
        endcase
    end

endmodule
