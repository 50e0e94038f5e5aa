# Slicer: threshold DAC on clocked tails reads half its value

The first slicer set its threshold on the master's own input pair. Each emitter of the degenerated pair had its own clocked tail, and the DAC moved current between the two tails. Statically the threshold was 271 mV at code 63. In a clocked run the thresholds came out at 120 mV for code 63, 64 mV for code 32 and 22 mV for code 8, about half the static values.

The threshold of that pair is the tail difference times half the degeneration resistor. The tail currents pass through the clock pair, so while the clock crosses they fall towards zero together, and the threshold falls with them. The master decides in the middle of the crossing, when the tails carry about half their current. The same crossing also let the master signal decay before the latch took over, so a latch offset counted four times at the input, and the recharge of the DAC capacitance on the tails drove the latch 0.09 V beyond its design swing.

We moved the degenerated pair and the DAC into a continuous input stage ahead of a plain CML master. The DAC current no longer follows the clock, the master clock pair sees a small tail node, and the stage gain of 0.75 sits ahead of the master latch. Clocked thresholds now match the static ones, and a latch offset counts 1.4 times at the input.
