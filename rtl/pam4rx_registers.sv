// Register block of the training logic on clk125.
`default_nettype none

module pam4rx_registers (
    input  wire logic            clk,
    input  wire logic            reset,
    input  wire logic            training_reset, // also high for one clock after a retrain
    input  wire logic [3:0]      reg_address,
    input  wire logic            reg_write,
    input  wire logic [15:0]     reg_write_data,
    output logic      [15:0]     reg_read_data,
    input  wire logic [3:0]      stage,
    input  wire logic [3:0]      flags,          // centring, lock, coarse, trim
    input  wire logic            locked,
    input  wire logic [1:0]      form,
    input  wire logic [5:0][6:0] codes,
    input  wire logic [8:0]      word_errors,
    output logic                 freeze,
    output logic      [2:0]      ctle_code,
    output logic                 retrain,
    output logic                 code_write,
    output logic      [2:0]      code_write_index,
    output logic      [6:0]      code_write_value
);

    // ADDRESSES
    localparam logic [3:0] CONTROL = 4'd0, STATUS = 4'd1, CODE_I_LOW = 4'd2, CODE_Q_HIGH = 4'd7,
                           ERRORS = 4'd8, TRAIN_CLOCKS = 4'd9;

    localparam logic [3:0] DONE = 4'd5;

    localparam int RETRAIN_BIT = 4;

    wire done     = stage == DONE;
    wire training = stage < DONE;

    // CONTROL
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            freeze    <= 1'b0;
            ctle_code <= 3'd2;
        end else if (reg_write && reg_address == CONTROL) begin
            freeze    <= reg_write_data[0];
            ctle_code <= reg_write_data[3:1];
        end

    // RETRAIN
    // The bit is not stored, so it reads 0. The write reaches the training reset on the next edge.
    assign retrain = reg_write && reg_address == CONTROL && reg_write_data[RETRAIN_BIT];

    // CODE WRITES
    // Code -64 has no sign-and-magnitude form, so it is written as -63.
    assign code_write       = reg_write && freeze && reg_address >= CODE_I_LOW && reg_address <= CODE_Q_HIGH;
    assign code_write_index = 3'(reg_address - CODE_I_LOW);
    assign code_write_value = (reg_write_data[6:0] == 7'h40) ? 7'h41 : reg_write_data[6:0];

    // COUNTERS
    logic [15:0] errors;
    logic [15:0] train_clocks;
    logic        done_before;

    wire [16:0] errors_sum = 17'(errors) + 17'(word_errors);

    always_ff @(posedge clk or posedge training_reset)
        if (training_reset) begin
            errors       <= '0;
            train_clocks <= '0;
            done_before  <= 1'b0;
        end else begin
            done_before <= done;
            if (done && !done_before)
                errors <= '0;
            else
                errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
            if (training && train_clocks != 16'hffff)
                train_clocks <= train_clocks + 1'b1;
        end

    // READ PORT
    logic [15:0] read_value;

    always_comb
        case (reg_address)
            CONTROL:      read_value = {12'd0, ctle_code, freeze};
            STATUS:       read_value = {4'd0, stage, form, locked, flags, done};
            ERRORS:       read_value = errors;
            TRAIN_CLOCKS: read_value = train_clocks;
            default:
                if (reg_address >= CODE_I_LOW && reg_address <= CODE_Q_HIGH)
                    read_value = 16'($signed(codes[3'(reg_address - CODE_I_LOW)]));
                else
                    read_value = '0;
        endcase

    always_ff @(posedge clk or posedge reset)
        if (reset)
            reg_read_data <= '0;
        else
            reg_read_data <= read_value;

endmodule

`default_nettype wire
