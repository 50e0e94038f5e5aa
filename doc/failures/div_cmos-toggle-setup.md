# div_cmos: clk125 toggle missed its setup time at the slow corner

The first divider made clk250 with a four-stage Johnson ring and clk125 with a toggle flip-flop whose enable was decoded from the ring (a NOR, an inverter and a pass-gate multiplexer in front of the flip-flop). At the slow corner the path from the clock edge through the ring flip-flop, the decode and the multiplexer took longer than the 500 ps period, so the toggle flip-flop never captured its new value and clk125 stayed low.

The fix removes all logic from the 2 GHz paths. clk125 now comes from its own eight-stage Johnson ring on the same clock and reset, so every path is one flip-flop to the next.
