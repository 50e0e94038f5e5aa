# Gearbox pairing tied to the reset release

The first gearbox took the two 128-bit words of a pair with a toggle on the falling edge of clk250, reset to "newer". The pair came out in time order only when reset was released just after a clk125 falling edge. The logic bench first released it after a clk125 rising edge, every 256-bit word had its halves swapped, and the PRBS-7 checker locked in no form. A chip cannot promise where its reset is released against the word clocks.

The gearbox now keeps the last two words in a two-word shift register on the falling edge of clk250, and each clk125 rising edge takes both. The pair is then always consecutive and in time order, and the order needs no reset alignment.

The logic bench holds rx_word unknown from 0.5 ns before each clk250 rising edge to 1 ns after it, so a gearbox that sampled on the rising edge takes X. A copy with that change failed the typical case with the trim flag.
