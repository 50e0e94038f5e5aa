// Training logic of the PAM4 receiver slice.
`default_nettype none

module pam4rx_logic #(
    parameter int WINDOW           = 16,
    parameter int SETTLE           = 8,
    parameter int LOCK_WORDS       = 4,
    parameter int TRY_WORDS        = 16,
    parameter int TRIM_TIMEOUT     = 3200,
    parameter int COARSE_TIMEOUT   = 5000,
    parameter int LOCK_TIMEOUT     = 600,
    parameter int CENTRING_TIMEOUT = 8500
) (
    input  wire logic         clk250,
    input  wire logic         clk125,
    input  wire logic         reset,
    input  wire logic [127:0] rx_word,
    input  wire logic [3:0]   reg_address,
    input  wire logic         reg_write,
    input  wire logic [15:0]  reg_write_data,
    output logic      [15:0]  reg_read_data,
    output logic              trim,
    output logic      [2:0]   ctle_code,
    output logic      [6:0]   code_i_low,     // sign (1 positive) and magnitude
    output logic      [6:0]   code_i_mid,
    output logic      [6:0]   code_i_high,
    output logic      [6:0]   code_q_low,
    output logic      [6:0]   code_q_mid,
    output logic      [6:0]   code_q_high,
    output logic              done,
    output logic              locked
);

    // RESET ON CLK125
    // The pin reset is asserted at once and released on the second clk125 edge after it falls.
    // A retrain joins the synchroniser at its second stage, so it clears the training part for
    // one clock through the same release path and leaves CONTROL and the read port alone. A reset
    // is used rather than a synchronous restart because the reset values already are the start
    // of training in every block.
    logic [1:0] clk125_reset_stages;    // first stage [0]
    logic       training_reset;         // second stage beside [1], also set by a retrain
    logic       retrain;

    always_ff @(posedge clk125 or posedge reset)
        if (reset) begin
            clk125_reset_stages <= 2'b11;
            training_reset      <= 1'b1;
        end else begin
            clk125_reset_stages <= {clk125_reset_stages[0], 1'b0};
            training_reset      <= clk125_reset_stages[0] || retrain;
        end

    wire register_reset = clk125_reset_stages[1];

    // WORD PATH
    logic [255:0] raw_word;
    logic [255:0] decoded;
    logic [63:0]  i_msb, i_lsb, q_msb, q_lsb;
    logic [255:0] error_bits;
    logic [8:0]   word_errors;
    logic [1:0]   form;
    logic         hunt;

    pam4rx_gearbox gearbox (
        .clk250     (clk250),
        .clk125     (clk125),
        .reset      (reset),
        .pair_reset (register_reset),
        .rx_word    (rx_word),
        .raw_word   (raw_word)
    );

    pam4rx_word_decoder decoder (
        .clk      (clk125),
        .reset    (training_reset),
        .raw_word (raw_word),
        .form     (form),
        .decoded  (decoded),
        .i_msb    (i_msb),
        .i_lsb    (i_lsb),
        .q_msb    (q_msb),
        .q_lsb    (q_lsb)
    );

    pam4rx_prbs_checker #(
        .LOCK_WORDS (LOCK_WORDS)
    ) prbs_checker (
        .clk         (clk125),
        .reset       (training_reset),
        .decoded     (decoded),
        .hunt        (hunt),
        .locked      (locked),
        .error_bits  (error_bits),
        .word_errors (word_errors)
    );

    // SEQUENCER
    // A new code reaches the slicers one clock after the sequencer sets it, the first word
    // sampled wholly with it is paired two clocks later, and the count pipeline adds three
    // more (five for errors, through the decoder and checker registers).
    logic [3:0]      stage;
    logic [3:0]      flags;
    logic [5:0][6:0] codes;
    logic            freeze;
    logic            code_write;
    logic [2:0]      code_write_index;
    logic [6:0]      code_write_value;

    pam4rx_sequencer #(
        .WINDOW           (WINDOW),
        .SETTLE           (SETTLE),
        .TRY_WORDS        (TRY_WORDS),
        .TRIM_TIMEOUT     (TRIM_TIMEOUT),
        .COARSE_TIMEOUT   (COARSE_TIMEOUT),
        .LOCK_TIMEOUT     (LOCK_TIMEOUT),
        .CENTRING_TIMEOUT (CENTRING_TIMEOUT),
        .COUNT_DELAY      (6),
        .ERROR_DELAY      (8)
    ) sequencer (
        .clk              (clk125),
        .reset            (training_reset),
        .freeze           (freeze),
        .i_msb            (i_msb),
        .i_lsb            (i_lsb),
        .q_msb            (q_msb),
        .q_lsb            (q_lsb),
        .error_bits       (error_bits),
        .decoded          (decoded),
        .locked           (locked),
        .code_write       (code_write),
        .code_write_index (code_write_index),
        .code_write_value (code_write_value),
        .hunt             (hunt),
        .form             (form),
        .stage            (stage),
        .flags            (flags),
        .codes            (codes)
    );

    assign done = stage == 4'd5;

    // REGISTERS
    pam4rx_registers registers (
        .clk              (clk125),
        .reset            (register_reset),
        .training_reset   (training_reset),
        .reg_address      (reg_address),
        .reg_write        (reg_write),
        .reg_write_data   (reg_write_data),
        .reg_read_data    (reg_read_data),
        .stage            (stage),
        .flags            (flags),
        .locked           (locked),
        .form             (form),
        .codes            (codes),
        .word_errors      (word_errors),
        .freeze           (freeze),
        .ctle_code        (ctle_code),
        .retrain          (retrain),
        .code_write       (code_write),
        .code_write_index (code_write_index),
        .code_write_value (code_write_value)
    );

    // SLICER OUTPUTS
    // The conversion to sign and magnitude sits here because the slicer DAC takes its code in
    // that form. The DAC's sign bit is high for a positive code, and codes stay within -63..+63,
    // so the magnitude fits six bits.
    function automatic logic [6:0] sign_magnitude(input logic [6:0] code);
        return code[6] ? {1'b0, 6'(-code)} : {code != 7'd0, code[5:0]};
    endfunction

    always_ff @(posedge clk125 or posedge training_reset)
        if (training_reset) begin
            trim        <= 1'b0;
            code_i_low  <= '0;
            code_i_mid  <= '0;
            code_i_high <= '0;
            code_q_low  <= '0;
            code_q_mid  <= '0;
            code_q_high <= '0;
        end else begin
            trim        <= stage == 4'd1;
            code_i_low  <= sign_magnitude(codes[0]);
            code_i_mid  <= sign_magnitude(codes[1]);
            code_i_high <= sign_magnitude(codes[2]);
            code_q_low  <= sign_magnitude(codes[3]);
            code_q_mid  <= sign_magnitude(codes[4]);
            code_q_high <= sign_magnitude(codes[5]);
        end

endmodule

`default_nettype wire
