# Lane carried no signal: coupling capacitors started at 0 V

The first lane deck that ran to its end gave dp and dn both at vcc (2.498 V) for the whole run, dp - dn within 41 uV, and the front end drew 1.4 of its 8.5 mA. The compare aligned 6 bits of 576.

The run uses uic, and only the pads had an initial voltage. Under uic a capacitor starts at the difference of the initial voltages of its two nodes, and a node without one starts at 0 V. The transmitter side of each 10 nF coupling capacitor had none, so both capacitors started at 0 V and the channel pulled the pads down to the transmitter's 0 V. With 100 ohm in the loop, the capacitors hold them there for about a microsecond, so the CTLE input pair stayed off.

benches/lane.sp now gives both sides of each capacitor an initial voltage: 0 V on the transmitter side and the pad's common mode (from the step run's operating point) on the channel side and at the pads. The channel's own ladder starts at 0 V and settles within the power-up. With this the same deck carried 315 mV peak at the slicer inputs from 2 ns and the front end drew 8 mA. The lane bench now measures the slicer input swing and the front end's current first and makes no compare without them.
