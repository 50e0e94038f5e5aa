# Lane operating point

The first whole-lane deck never found its operating point. Dynamic and true gmin stepping and source stepping all failed, and the transient operating point that ngspice tries next stopped with a time step too small. The front end with the slicers and XORs converged in seconds, and so did the dividers and the 4 GHz demultiplexers. Adding the eight 2 GHz demultiplexers, or the CMOS converters behind them, broke it again, even with a 100 Gohm shunt on every node.

The cause is the AC coupling of the transmitter. At the operating point the coupling capacitors block the transmitter's level, so the slicer inputs are exactly balanced. The slicers, XORs and demultiplexers then sit at their balanced points, and the CML-to-CMOS converters and CMOS latches behind them sit at mid-rail, where the solver meets many high-gain loops at once.

We now power the lane up from zero, as the chip is: the rails ramp from 0 to {vdd} and {vcmos} in 0.5 ns, the run uses uic, and the pads start at their common mode (from the front end's own operating point at the corner), which the coupling capacitors then hold. The divider resets are released at 0.8 ns and 1.2 ns and the transmitter starts at 1.5 ns, so everything has settled before the first symbol. A second failure appeared on the way: with the transmitter's first edge at 90 ps, during the ramp, the run stopped with a time step too small at that breakpoint. Starting the transmitter after the ramp cured it.

## Rail ringing after power-up

With the bare decoupling bank (202 pF on vcc behind 0.15 nH of bond wires and pins) the die rail rang between 1.2 and 4.2 V after the 0.5 ns ramp, with a decay time near 12 ns, because nothing in the loop is resistive: the CML stages draw their current through current sources. The decap cell now puts an rsil resistor under each plate, about 0.9 ohm for the vcc bank and 3.2 ohm for the vdd bank, close to each ring's characteristic impedance, which damps it to a zeta of about 0.5.
