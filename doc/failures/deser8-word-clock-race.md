# deser8: parallel load raced the shift at the slow corner

In the first system run every word at the slow and cold corners was wrong, while typical and fast were right. The shift-clock buffer of the deserialiser (0.5 um NMOS) drove eight flip-flops and their wire at a fanout near 20. At the slow corner its output swung only between 0.31 V and 1.12 V and lagged clk2g by about 250 ps, and the divider's own clock buffer was just as slow. The parallel load then fell after the next shift instead of before it.

We sized the clock buffers in the deserialiser and in the divider for a fanout of about 4 and dropped one output stage from the divider. The load point then sat at 300 ps after a shift edge at typical but near 490 ps at the slow corner, too close to the next shift, because the divider's delay grows faster over the corners than the 500 ps period does. Two more stages in front of the shift clock buffer, with a matching six-inverter delay on d, moved it earlier. The load now lands 175 to 390 ps after a shift edge over the corners, at least 114 ps after the latest change of s0 and 204 ps before the next.
