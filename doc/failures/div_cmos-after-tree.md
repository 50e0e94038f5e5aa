# div_cmos clocked after the tree raced the parallel load

With div_cmos clocked from the buffered clk2g, the word clock passes both trees on its way to deser8 while the shift clock passes only one. In the CMOS end bench at the slow corner this put the parallel load 114 to 117 ps after a shift clock edge, while s0 changes up to 124 ps after it, so the output register loaded before s0 had settled.

div_cmos now takes its clock at the converter output, before the tree. The two trees then cancel in the load point, which stays 164 to 349 ps after the shift clock edge over the corners, without any change to the clock buffers inside deser8.
