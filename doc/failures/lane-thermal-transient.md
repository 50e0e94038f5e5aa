# Lane: self-heating still settling through the compare

In the lane runs at every corner on commit 2e1a693 the model's eye of the lane's PRBS-7 was within 10% of the lane's at typical, slow and fast, but 26% off at cold (153.6 against 121.8 mV). The lane's smallest eye was largest 6 ps after the slicer's sampling instant (141.9 mV there), and the model's eye against phase had the same shape shifted by that much.

The clock path was not the cause: the slicer clock crossed 21.11 ps after the bench clock in the lane and 21.14 ps in the clock deck. Nor was the slicer's aperture, which does not enter the eye figure. The data itself differs. Aligned on the transmitter's symbols, the lane's slicer input differs from the step deck's PRBS run by 38 mV rms over the first 2 ns of the compared window at cold, falling to 11 mV rms by its end (17 and 3 mV at typical). The front end draws 7.55 mA just after the transmitter starts and 7.38 mA at the end of the run, so it is still moving.

The cause is self-heating. Every npn13G2 of the kit carries a thermal node (selft=1, cth and rth in the model card). A lone Nx=1 device at 1.7 mA reaches only 11.4 K of its 31.8 K rise 6 ns after a start at ambient (a check deck at typical), which is a time constant of about 14 ns. The step deck starts from its operating point, so the model is fitted to a front end at its steady temperature, while the lane started every device at ambient under uic and warmed through the whole compare.

## What did not work

- .ic on each thermal node under uic. ngspice accepts the lines, but the VBIC device starts its thermal state at zero under uic whatever the node is given: in a check deck the thermal node started at 0.6 mK with .ic v(x1.t)=10. Without uic the same .ic holds the node at 10 K through the operating point, and the transient starts there.
- Starting the lane from its own operating point (doc/failures/lane-operating-point.md).

## Fix

The lane deck now runs twice. The start run is the same deck with start_run=1: the resets stay asserted, the clock stops after 24 cycles, the transmitter and the channel are left out, and the rails ramp up under uic as in the lane. It runs to 14.5 ns at a 5 ps step cap and saves the 942 thermal nodes. model/lane.py takes each node's mean over 1 ns windows at 6, 10 and 14 ns and extrapolates its steady rise from the three (Aitken's method, exact for one exponential). The lane run then carries a behavioural source on each thermal node (thermal.sp) that holds the node at its steady rise through 1 W/K until thermal_release (4.5 ns, when the dividers leave reset). In a check deck a node held so sat at 31.80 K against 31.82 K at its operating point and did not move when it was let go. From then on each device's own dissipation holds its temperature. The devices whose dissipation changes once the clock and the data run (clock pairs and latches) settle further, as they would from an operating point.

Three failures on the way to this start run:

- A start run that held the clock from the start and ran to 80 ns cost more than 25 CPU minutes at typical. The channel's lossless delay line (td = 90 ps, rel = 10) held every step below 7 ps for the whole run. The transmitter and channel carry no current at DC, so the start run leaves them out.
- With the clock held, or at a 20 ps step cap, the start run stopped with a time step too small in the input follower of the converter on s2_q_msb_01 at 1.6 to 1.9 ns, at the fast corner and once at typical. At a 5 ps cap with the clock stopped after the rails are up it ran through at all four corners. The start run costs about 10 CPU minutes a corner.
- At the cold corner the four CTLE tail devices still heat at a constant rate at 14 ns, because their dissipation follows the bias cell's unit device, which heats more slowly. A node whose three means do not settle as one exponential keeps its last mean, and the lane prints their count as thermal_unsettled_nodes (4 at cold, 0 at the other corners in the start runs of 71ec3bb). Their rise is about 1 K of the front end's 10 K.

With the warm start the lane still misses model_agreement at slow and cold. To see whether what is left is thermal, we ran the lane deck of the CI run of 09d8957 at typical and cold with every thermal node held at its start-run rise for the whole run (the release moved past the stop, outside CI). Bit errors stayed 0, the smallest eye was 146.9 mV at typical and 113.9 mV at cold, and eye_error_pct 17.9% and 48.2%, against 19.0% and 48.7% with the release at 4.5 ns. The lane's samples less the model's kept the same smaller main cursor and larger first post-cursor, and the same outer levels that start the window smaller and grow through it. What is left is therefore not self-heating. It was the CTLE's switched capacitor plates, which the power-up lifted and which bled down through the compare (doc/failures/lane-peaking-switch-start.md).

## A start run that runs as the lane

The start run above gave devices rises that the running chip never sees, because its clock stopped, its resets were held and its pads carried no data: 14.2 K against 0.0 K in the halves of the 8 GHz buffer's input pair, each divider's force devices at 5.6 to 6.3 K where they are off in operation, an MSB XOR's xq2 at twice its share, and at cold the four CTLE tails still heating at its end (kept at 0.92 K, where the front end's operating point gives 1.56 K).

The start run is now the lane deck as it runs, with the same power-up, resets and pad and plate holds, the clock running and the PRBS sent from symbol 0, without the thermal hold and without the CMOS blocks that carry no HBT, to 10 ns. Each device gets its mean power over the window from 6 to 10 ns (eight whole 2 GHz periods once every clock runs) times its own thermal resistance, mean(T) + tau (T(10 ns) - T(6 ns)) / 4 ns, with tau from its Nx (doc/failures/hbt-thermal-capacitance-floor.md). The window holds only about 32 symbols of each phase, so the halves of pairs whose data is balanced in operation take their pair's mean (doc/lane.md).

Start runs on commit 7d2ce6a (schematic, outside CI, codes, clock delay and pad common mode from `signoff sim` of the model bench at each corner), two at a time beside the other work on the machine:

| Start run | CPU s | wall s | largest rise | largest split |
|---|---|---|---|---|
| typical, CMOS blocks left out | 210 | 226 | 16.34 K | 4.19 K |
| typical, CMOS blocks in | 289 | 304 | 16.34 K | 4.19 K |
| typical, CMOS blocks left out, only the four converters of xm2_i_msb_0 and xm2_q_msb_0 | 202 | 203 | | |
| cold, CMOS blocks left out | 237 | 250 | 15.21 K | 4.01 K |
| fast, CMOS blocks left out | 262 | 262 | 18.68 K | 4.92 K |

Every run is 10 ns at a 5 ps step cap, and none stopped. The two typical runs with and without the CMOS blocks were side by side, and leaving the blocks out moved no target by more than 3 mK, so they stay out. Against the old start run (506 to 561 CPU s in the CI run of 21be68c) this one is cheaper even with the clock and data running, because it stops at 10 ns instead of 14.5 ns and carries no CMOS blocks.

In the typical run the divider force devices and the MSB XORs' xq1 and xq3 stay below 1 mK, xq2 and xq4 share 2.86 K each (2.865 K from the I XOR, 2.858 K from the Q XOR, whose windows decide high in 54% and 34% of their symbols), the largest split in any clock pair or follower on a clock is 0.033 K, and the largest split of all is 4.19 K in the lower pair of the I LSB XOR, which follows the low slicer's decisions. The cold and fast runs are alike (every clock pair within 0.042 K, every slicer clock pair within 0.13 K), and every check of tests/test_lane_start.py holds on their targets too. The CTLE's four tails come out at the front end's operating point (the step deck's, solved alone), so with the transmitter holding the pads they need no rule of their own any more:

| Corner | CTLE tails, window (p and n side) | after balancing | operating point |
|---|---|---|---|
| typical | 2.135 and 2.195 K | 2.165 K | 2.149 K |
| cold | 1.544 and 1.601 K | 1.572 K | 1.559 K |
