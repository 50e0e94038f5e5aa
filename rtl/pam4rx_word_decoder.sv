// Word decoder from the raw 256-bit word to the time-ordered bit stream of one word-map form.
`default_nettype none

module pam4rx_word_decoder (
    input  wire logic         clk,
    input  wire logic         reset,
    input  wire logic [255:0] raw_word,
    input  wire logic [1:0]   form,
    output logic      [255:0] decoded,      // bit 2t is the MSB and 2t+1 the LSB of symbol t
    output logic      [63:0]  i_msb,        // raw symbols of each phase, for counting
    output logic      [63:0]  i_lsb,
    output logic      [63:0]  q_msb,
    output logic      [63:0]  q_lsb
);

    // RAW SYMBOLS
    // Symbol t sits in word bit m = (t mod 64) / 8 of stream 4 * slot + 2 * phase + bit, where
    // slot and phase come from the symbol offset t mod 8.
    wire [127:0] raw_msb;
    wire [127:0] raw_lsb;

    for (genvar t = 0; t < 128; t++) begin : raw_symbol
        localparam int BASE = 128 * (t / 64) + 8 * (4 * ((t % 8) / 2) + 2 * (t % 2)) + (t % 64) / 8;
        assign raw_msb[t] = raw_word[BASE];
        assign raw_lsb[t] = raw_word[BASE + 8];
    end

    for (genvar k = 0; k < 64; k++) begin : phase_bits
        assign i_msb[k] = raw_msb[2 * k + 1];
        assign i_lsb[k] = raw_lsb[2 * k + 1];
        assign q_msb[k] = raw_msb[2 * k];
        assign q_lsb[k] = raw_lsb[2 * k];
    end

    // PREVIOUS Q SYMBOLS
    // A later Q set reaches back into the previous word by up to 12 symbols (raw 116 to 126).
    logic [5:0] previous_msb;
    logic [5:0] previous_lsb;

    for (genvar k = 0; k < 6; k++) begin : previous_tail
        always_ff @(posedge clk or posedge reset)
            if (reset) begin
                previous_msb[k] <= 1'b0;
                previous_lsb[k] <= 1'b0;
            end else begin
                previous_msb[k] <= raw_msb[116 + 2 * k];
                previous_lsb[k] <= raw_lsb[116 + 2 * k];
            end
    end

    // FORM DECODE
    wire [255:0] decoded_next;

    for (genvar t = 0; t < 128; t++) begin : symbol
        if (t % 2) begin : i_symbol
            assign decoded_next[2 * t]     = raw_msb[t];
            assign decoded_next[2 * t + 1] = raw_lsb[t];
        end else begin : q_symbol
            wire [3:0] msb_choice;
            wire [3:0] lsb_choice;
            for (genvar f = 0; f < 4; f++) begin : shift
                if (t - 4 * f >= 0) begin : this_word
                    assign msb_choice[f] = raw_msb[t - 4 * f];
                    assign lsb_choice[f] = raw_lsb[t - 4 * f];
                end else begin : previous_word
                    assign msb_choice[f] = previous_msb[(t - 4 * f + 128 - 116) / 2];
                    assign lsb_choice[f] = previous_lsb[(t - 4 * f + 128 - 116) / 2];
                end
            end
            assign decoded_next[2 * t]     = msb_choice[form];
            assign decoded_next[2 * t + 1] = lsb_choice[form];
        end
    end

    always_ff @(posedge clk or posedge reset)
        if (reset)
            decoded <= '0;
        else
            decoded <= decoded_next;

endmodule

`default_nettype wire
