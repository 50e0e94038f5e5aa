# Lane: self-heating still settling through the compare

In the lane runs at every corner on commit 2e1a693 the model's eye of the lane's PRBS-7 was within 10% of the lane's at typical, slow and fast, but 26% off at cold (153.6 against 121.8 mV). The lane's smallest eye was largest 6 ps after the slicer's sampling instant (141.9 mV there), and the model's eye against phase had the same shape shifted by that much.

The clock path was not the cause: the slicer clock crossed 21.11 ps after the bench clock in the lane and 21.14 ps in the clock deck. Nor was the slicer's aperture, which does not enter the eye figure. The data itself differs. Aligned on the transmitter's symbols, the lane's slicer input differs from the step deck's PRBS run by 38 mV rms over the first 2 ns of the compared window at cold, falling to 11 mV rms by its end (17 and 3 mV at typical). The front end draws 7.55 mA just after the transmitter starts and 7.38 mA at the end of the run, so it is still moving.

The cause is self-heating. Every npn13G2 of the kit carries a thermal node (selft=1, cth and rth in the model card). A lone Nx=1 device at 1.7 mA reaches only 11.4 K of its 31.8 K rise 6 ns after a start at ambient (a check deck at typical), which is a time constant of about 14 ns. The step deck starts from its operating point, so the model is fitted to a front end at its steady temperature, while the lane started every device at ambient under uic and warmed through the whole compare.

## What did not work

- .ic on each thermal node under uic. ngspice accepts the lines, but the VBIC device starts its thermal state at zero under uic whatever the node is given: in a check deck the thermal node started at 0.6 mK with .ic v(x1.t)=10. Without uic the same .ic holds the node at 10 K through the operating point, and the transient starts there.
- Starting the lane from its own operating point (doc/failures/lane-operating-point.md).

## Fix

The lane deck now runs twice. The start run is the same deck with start_run=1: the clock, the transmitter and the resets stay at their first levels, the rails ramp up under uic, and the run goes on to 80 ns with steps of up to 2 ns, about six thermal time constants, so every device reaches the temperature that it has at that operating point. ngspice's wrnodev writes every node voltage to start.ic. The lane run then carries a behavioural source on each HBT's thermal node (thermal.sp, written by model/lane.py from start.ic) that holds the node at its start value through 1 W/K until thermal_release (4.5 ns, when the dividers leave reset). In a check deck a node held so sat at 31.80 K against 31.82 K at its operating point and did not move when it was let go. From then on each device's own dissipation holds its temperature, and only the devices whose dissipation changes once the clock and the data run (clock pairs and latches) settle further, as they would from an operating point.
