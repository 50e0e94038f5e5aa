# Front end bench: transient stops with 100 nF coupling capacitors

The bench transmitter first had 100 nF coupling capacitors behind its 50 ohm sources. The operating point and the AC analyses ran, but the transient stopped within its first picosecond with "timestep too small", reported at the branch of the plain copy's source, although that source does not move in the transient.

We did not find the exact cause. The same circuit runs cleanly with 10 nF and with 1 nF, and without the source. The bench now uses 10 nF. Its time constant with 100 ohm is 1 us, so the outer level droops by 0.7% over a 6.5 ns hold, and the return loss is taken from the port's own voltage and current, so the capacitor does not enter it.

The bench has since been split into two decks, both with 10 nF. The transients run in benches/frontend_transient.sp, which has no plain copy, and benches/frontend.sp keeps the plain copy for its AC analyses.
