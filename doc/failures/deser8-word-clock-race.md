# deser8: parallel load raced the shift at the slow corner

In the first system run every word at the slow and cold corners was wrong, while typical and fast were right. The shift-clock buffer of the deserialiser (0.5 um NMOS) drove eight flip-flops and their wire at a fanout near 20. At the slow corner its output swung only between 0.31 V and 1.12 V and lagged clk2g by about 250 ps, and the divider's own clock buffer was just as slow. The parallel load then fell after the next shift instead of before it.

The fix sized both clock buffers in the deserialiser and the one in the divider for a fanout of about 4, and took clk250 and clk125 straight from the ring inverters, which removed two stages from the divider. The load now lands 200 to 440 ps after a shift edge over the corners, inside the 500 ps window with more than 100 ps to either end.
