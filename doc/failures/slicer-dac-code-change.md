# Slicer: DAC takes a nanosecond to follow a code change

In a run that stepped the code from 0 to 63 after 600 ps, the slicer current rose from 2.9 mA to 4.4 mA for about 300 ps, the master outputs fell to 1.7 V, and the headroom check reported 0.53 V of collector-base forward bias that does not exist at any static code.

Two things were slow. The inverters that drive the wide switch gates were minimum size and took several hundred picoseconds, so both paths of each bit conducted at once. A DAC source switched off at its emitter also lets that emitter float, and its current then decays only as the floating node charges up, over about a nanosecond.

The inverters are now sized to their gates. The floating emitter is kept, because the sign and magnitude switches would otherwise need more logic and more simulated devices, and the trim sequence waits 8 word clocks after each code change. The measurement code runs every code in a run of its own, from the operating point.

A related fault appeared in a later variant at the slow corner: with code 63 one tail node carried no current at all, and the operating point failed with a NaN. In the final circuit the DAC feeds the input-stage emitters, which always have a path through the input devices.
