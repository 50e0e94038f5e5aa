# Lane: self-heating still settling through the compare

In the lane runs at every corner on commit 2e1a693 the model's eye of the lane's PRBS-7 was within 10% of the lane's at typical, slow and fast, but 26% off at cold (153.6 against 121.8 mV). The lane's smallest eye was largest 6 ps after the slicer's sampling instant (141.9 mV there), and the model's eye against phase had the same shape shifted by that much.

The clock path was not the cause: the slicer clock crossed 21.11 ps after the bench clock in the lane and 21.14 ps in the clock deck. Nor was the slicer's aperture, which does not enter the eye figure. The data itself differs. Aligned on the transmitter's symbols, the lane's slicer input differs from the step deck's PRBS run by 38 mV rms over the first 2 ns of the compared window at cold, falling to 11 mV rms by its end (17 and 3 mV at typical). The front end draws 7.55 mA just after the transmitter starts and 7.38 mA at the end of the run, so it is still moving.

The cause is self-heating. Every npn13G2 of the kit carries a thermal node (selft=1, cth and rth in the model card). A lone Nx=1 device at 1.5 mA reaches only 19.6 K of its 25 K rise 20 ns after a start at ambient (a check deck run at the cold corner), and the CTLE's input pair rises by 11.2 K at the step deck's operating point. The step deck starts from that operating point, so the model is fitted to a front end at its steady temperature, while the lane starts every device at ambient under uic and warms through the whole compare.

We tried to start the front end and the bias cell at their operating-point rises with .ic on each device's thermal node. ngspice accepts the lines, but the VBIC device does not take its thermal state from them under uic: in the check deck the thermal node started at 1 mK with .ic v(x1.t)=10. The lane then ran exactly as before, and the lines were removed again.

The row stays in signoff/pending. The remaining ways are a lane that starts from its operating point (which does not converge as the deck stands, doc/failures/lane-operating-point.md) or a longer settling time before the transmitter starts, about three thermal time constants, which costs roughly 40% more lane time.
