# Latch: DAC range below 252 mV in mismatch samples

The first runs of the latch bench, 16 mismatch samples a corner with the 564 ohm degeneration resistor, gave a DAC range from 249.5 to 281.5 mV at typical and from 242.5 to 272.5 mV at the cold corner. Two samples at typical and four at cold were below the specification's 252 mV. The offset after trim was at most 2 mV in every sample, so the trim itself was never short of range.

The reach above code 0 and the reach below moved together (250.0 and 249.5 mV in the lowest typical sample, 281.5 and 282.5 mV in the highest), so the spread is a gain error of the whole DAC and not the mismatch of single sources. The full span of the DAC followed vbt from sample to sample with a correlation of 0.98 at both corners, and vbt itself varied by 4.7 mV (1σ) at typical. Every DAC source sets its current from vbt less a Vbe across about 0.1 V of emitter resistor, so the mismatch of the bias cell's own devices scales all 63 units alike. The range varied by 8 mV (1σ, 3 %) on a nominal range that left only 2 % of margin at the cold corner.

We lengthened xrdegen from 564 to 620 ohm (w=4u l=9.3u), which raises the step and the range by 10 % and leaves every current and the stage's headroom as it was. The stage gain falls from about 0.75 to 0.7. The spread itself remains, because it comes from the lane's shared bias cell.
