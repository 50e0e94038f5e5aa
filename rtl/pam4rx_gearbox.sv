// Gearbox from the 128-bit deserialiser word at 250 MHz to a 256-bit word at 125 MHz.
`default_nettype none

module pam4rx_gearbox (
    input  wire logic         clk250,
    input  wire logic         clk125,
    input  wire logic         reset,
    input  wire logic         pair_reset,   // reset released on clk125
    input  wire logic [127:0] rx_word,
    output logic      [255:0] raw_word      // older word in bits 127:0
);

    // RESET ON CLK250
    // Reset leaves the falling-edge flops through two synchroniser stages, which gives their
    // recovery path a whole clk250 period instead of the half period left after the release.
    logic [1:0] reset_stages;

    always_ff @(negedge clk250 or posedge reset)
        if (reset)
            reset_stages <= 2'b11;
        else
            reset_stages <= {reset_stages[0], 1'b0};

    wire capture_reset = reset_stages[1];

    // CAPTURE ON CLK250
    // The deserialisers load on the rising edge of clk250, so their outputs are sampled on the
    // falling edge, half a period later, where they have settled. The last two words are kept
    // in time order, so every clk125 edge finds a consecutive pair whenever reset was released.
    logic [127:0] older_word;
    logic [127:0] newer_word;

    always_ff @(negedge clk250 or posedge capture_reset)
        if (capture_reset) begin
            older_word <= '0;
            newer_word <= '0;
        end else begin
            older_word <= newer_word;
            newer_word <= rx_word;
        end

    // PAIR ON CLK125
    // Both words reach raw_word in half a clk250 period.
    always_ff @(posedge clk125 or posedge pair_reset)
        if (pair_reset)
            raw_word <= '0;
        else
            raw_word <= {newer_word, older_word};

endmodule

`default_nettype wire
