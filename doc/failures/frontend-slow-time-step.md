# Front end deck: 29 minutes at the slow corner

In the CI run of 71ec3bb the frontend deck took 29 minutes at the slow corner against about 7 at the other three, and in the faults check the T-coil fault's rerun of it was the last run to finish. We had put this down to its operating points, each of which needs dynamic gmin stepping.

The operating points take seconds. The time went into the two transients of 3.4 ns, written as `tran 5p 3.4n`. At the slow corner their trapezoidal steps fell to 0.18 ps from the first time point and stayed there, although no node moved before the transmitter's first edge at 100 ps. The same deck with a stop time of 60 ps or 400 ps, with a 1 ps or 20 ps print step, with Gear integration, or under uic ran at its full step. Only the 5 ps print step with a stop time of 1 ns or more collapsed, so we did not find the device that sets it.

Both transients now use `tran 1p 3.4n`. Run alone on the decks of that CI run, the slow corner took 305 CPU s and the others 312 to 393 s. The front end's rows come from its AC analyses and did not move. Of the transient figures, h0 moved by less than 0.001 mV and the trim residual by at most 0.01 mV. The CTLE's worst collector-base forward bias in operation, a peak over the run, moved by 1.6 to 5.7 mV (cold 32.2 against 33.8 mV, the other corners below -10 mV).

The transients have since moved with their 1 ps step to a deck of their own (benches/frontend_transient.sp, bench frontend_transient), and benches/frontend.sp keeps the AC analyses.
