# Front end: input edges reach the slicers in trim

In trim the main CTLE pair has its tails switched off and the dummy pair carries the current, so the slicer inputs should be equal whatever the transmitter sends. In the first bench runs, with a stand-in slicer load and Nx=4 main devices, the slicer inputs still differed by up to 13 mV at typical and 15 mV at the slow corner. The difference came in short spikes at every transmitter edge and was close to zero in between.

The cause is the collector-base capacitance of the main pair, about 4 fF a device. A 400 mV edge in 20 ps at the base pushes about 70 uA into the opposite load for the length of the edge, and that is 6 mV a side across 87.5 ohm.

We added a device with base and emitter shorted from each centre tap to the other load (xqneutralp, xqneutraln). It carries the same collector-base capacitance in the opposite sense, so the two edges cancel at the slicer inputs. The trim residual fell to 0.06 to 0.2 mV at every corner. benches/frontend_transient.sp (bench frontend_transient) now prints it as trim_residual_mv. In normal operation the pair of capacitances changes the input capacitance very little, and it is included in C_L.
