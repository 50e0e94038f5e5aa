# deser8: sampling on the data edge once clk2g came through the tree

deser8 delayed d by six inverters to match its own four-stage shift clock buffer. With clkbuf_cmos in front of clk2g, the shift clock at the flip-flops came later by the whole tree delay, while d did not. In the CMOS end bench at the slow corner, d changed at the first flip-flop 1 ps before and 0.6 ps after shift clock edges with the first, two-stage tree, and 5.6 ps before and 1.0 ps after with the four-stage tree. The words still matched in those runs, but only because the edges were repeatable.

The tree takes 138 ps (fast) to 274 ps (slow), and the demultiplexer's clock to output takes back 38 to 61 ps of it. deser8 now delays d by twelve inverters of the same size, six for the shift clock buffer and six for the tree. d then stays at least 215 ps away from every shift clock edge at all four corners.
