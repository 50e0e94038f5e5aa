# CML latches forward biased by their own swing

In div2_cml, demux_cml and xor_cml every pair takes its inputs at the level of the outputs it drives, and every load goes to vcc. A conducting device then has its base at vcc and its collector one full swing lower, so its collector-base junction is forward biased by the swing of its own stage. The cross-coupled hold pairs see this in any case, because their bases are their own collectors. With the first sizes (about 350 mV in the dividers and 300 mV in the XOR and the demultiplexers) the switching devices reached 0.34 to 0.37 V in the dividers, 0.32 to 0.33 V in the demultiplexers and 0.29 to 0.30 V in the XOR, against the 0.2 V that every stacked CML stage is held to.

A level shift does not help the hold pairs, and followers in front of every latch would cost current and delay. We cut the load resistors instead and kept every tail current. The swings are now about 170 to 185 mV, which holds the forward bias of the switching devices within 0.2 V at every corner, and each stage still switches the next one fully. The smaller RC also made every block faster. The figures, before and after, are in doc/clock.md and doc/datapath_cml.md.

Two effects remain. The divider latches still reach about 0.26 V for a few tens of ps while reset is released. The tail sources keep their forward bias at the cold corner, which is set by the clock level that drives the pairs above them and not by the latch swing.
