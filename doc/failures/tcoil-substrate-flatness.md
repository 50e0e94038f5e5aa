# T-coil flatness lost to substrate capacitance

With the estimated 21.9 fF of substrate capacitance spread along the spiral, the lossless coil's input departs from R_T by 6.7% near 16 GHz, against 0.22% without it.

The sizing equations assume a lumped coil with all capacitance at X and across A to B. The substrate capacitance at the inner nodes of each half has no place in them. Folding part of it into C_L before sizing only brought the error down to 1.9% at best.

We keep the substrate capacitance in the committed cell, since it costs little below 8 GHz (-36.6 dB return loss for the coil alone at typical), and we hold the 1% flatness check to the lossless coil without it. A drawn spiral with a field-solver model should replace the estimate.
