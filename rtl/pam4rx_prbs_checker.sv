// PRBS-7 checker on the decoded bit stream, with a per-word error count.
`default_nettype none

module pam4rx_prbs_checker #(
    parameter int LOCK_WORDS = 4
) (
    input  wire logic         clk,
    input  wire logic         reset,
    input  wire logic [255:0] decoded,
    input  wire logic         hunt,         // look for lock on the present form
    output logic              locked,
    output logic      [255:0] error_bits,   // decoded bits against the reference, zero until lock
    output logic      [8:0]   word_errors   // ones of error_bits, three words later
);

    // PRBS-7 EXPANSION
    // Every reference bit is a fixed XOR of the seven state bits, which keeps the reference at
    // three gate levels instead of a chain through the word. State bits are oldest first.
    function automatic logic [7*256-1:0] prbs_masks();
        logic [6:0]         history [263];
        logic [7*256-1:0]   masks;
        for (int k = 0; k < 7; k++)
            history[k] = 7'b1 << k;
        for (int k = 0; k < 256; k++) begin
            history[k + 7]   = history[k] ^ history[k + 1];
            masks[7 * k +: 7] = history[k + 7];
        end
        return masks;
    endfunction

    localparam logic [7*256-1:0] REFERENCE_MASKS = prbs_masks();

    // Adder tree, to keep the popcount shallow
    function automatic logic [4:0] ones16(input logic [15:0] bits);
        logic [1:0] pair [8];
        logic [2:0] quad [4];
        logic [3:0] octet [2];
        for (int k = 0; k < 8; k++)
            pair[k] = 2'(bits[2 * k]) + 2'(bits[2 * k + 1]);
        for (int k = 0; k < 4; k++)
            quad[k] = 3'(pair[2 * k]) + 3'(pair[2 * k + 1]);
        for (int k = 0; k < 2; k++)
            octet[k] = 4'(quad[2 * k]) + 4'(quad[2 * k + 1]);
        return 5'(octet[0]) + 5'(octet[1]);
    endfunction

    // SELF-SYNCHRONOUS CHECK
    logic [6:0] previous_tail;

    wire [262:0] history = {decoded, previous_tail};
    wire [255:0] check_errors = history[262:7] ^ history[255:0] ^ history[256:1];

    // The all-zero stream passes the recurrence, so a clean word must also hold a one.
    wire clean = !(|check_errors) && (|decoded);

    // LOCK AND REFERENCE
    localparam int CLEAN_BITS = $clog2(LOCK_WORDS + 1);

    logic [CLEAN_BITS-1:0] clean_words;
    logic [6:0]            reference_state;

    logic [255:0] reference;

    always_comb
        for (int k = 0; k < 256; k++)
            reference[k] = ^(reference_state & REFERENCE_MASKS[7 * k +: 7]);

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            previous_tail   <= '0;
            clean_words     <= '0;
            locked          <= 1'b0;
            reference_state <= '0;
            error_bits      <= '0;
        end else begin
            previous_tail <= decoded[255:249];
            if (locked) begin
                reference_state <= reference[255:249];
                error_bits      <= decoded ^ reference;
            end else if (hunt && clean) begin
                clean_words <= clean_words + 1'b1;
                if (clean_words == CLEAN_BITS'(LOCK_WORDS - 1)) begin
                    locked          <= 1'b1;
                    reference_state <= decoded[255:249];
                end
            end else begin
                clean_words <= '0;
            end
        end

    // ERROR COUNT PIPELINE
    logic [15:0][4:0] group_errors;
    logic [3:0][6:0]  quad_errors;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            group_errors <= '0;
            quad_errors  <= '0;
            word_errors  <= '0;
        end else begin
            for (int g = 0; g < 16; g++)
                group_errors[g] <= ones16(error_bits[16 * g +: 16]);
            for (int q = 0; q < 4; q++)
                quad_errors[q] <= 7'(group_errors[4 * q]) + 7'(group_errors[4 * q + 1])
                                + 7'(group_errors[4 * q + 2]) + 7'(group_errors[4 * q + 3]);
            word_errors <= 9'(quad_errors[0]) + 9'(quad_errors[1]) + 9'(quad_errors[2]) + 9'(quad_errors[3]);
        end

endmodule

`default_nettype wire
