# Lane peaking low through half its compare: switched capacitor plates lifted in the power-up

The model missed the lane by 19.0% at typical, 23.9% at slow and 48.7% at cold in the CI run of 09d8957, with the lane's eye the smaller. Split at its middle, the same compare on the same waveforms gave quite another picture. Over the first 132 symbols the lane's smallest eye was 145.2 mV at typical and 116.2 mV at cold, and over the last 132 it was 173.6 and 147.3 mV. The model's eyes were 173.7 and 169.7 mV over those last symbols, 0.0% and 15.3% off. The lane's outer levels started the window 26 to 45 mV smaller than the model's at cold and closed on them through the run, so the lane was still settling electrically in its compare.

## Cause

The CTLE switches its peaking capacitors with an NMOS between their far plates (switch0 to switch2), and each plate bleeds to vss through 20 kohm of rhigh, so that an open switch does not leave its capacitor floating. The time constant is about 10 ns for bit 2. The lane powers up from zero under uic, and the CTLE's emitters rise by about 0.7 V in the first 1.5 ns. Through the capacitors they lift the far plates with them. The plates then bleed down through the whole run. At the default code 2 the switch of bit 1 is on, and with its source and drain still about 0.35 V above vss when the data start its gate drive is too small, so the peaking is low at first and rises through the window.

The step deck, which fits the model's pulse, starts from its operating point with the plates at vss, so it never showed this. Self-heating was ruled out before (doc/failures/lane-thermal-transient.md), and the pad and termination common mode had settled by 3 ns.

## Evidence

We ran the step deck of that CI run at cold (front end, channel, both pads and six static slicers) with the lane's 280 symbols, outside CI:

| Start | Plate of bit 2, 1 ns means from 5 to 15 ns (V) | Smallest eye, first and last 132 symbols (mV) |
|---|---|---|
| operating point | -0.04 to 0.04 | 163.3 and 163.1 |
| power-up under uic, as the lane | 0.37 falling to 0.24 | 117.2 and 146.6 |
| power-up under uic, plates held at vss to 4.5 ns | -0.04 to 0.03 | 162.5 and 162.8 |

The power-up alone reproduced the lane's residual block by block, and holding the plates removed it.

## Fix

benches/lane.sp holds each of the six plates at 0 V through a behavioural conductance of 1 S until start_release (4.5 ns), as it holds the thermal nodes (FRONT END START). The first version held them to vss_die, and the fast corner of the CI run of f6962a5 stopped with a time step too small in the 8 GHz clock buffer at 0.5 ps, at the 3 ps and at the 2 ps step cap alike. Held to 0 V, the first 50 ps ran at all four corners. The die's vss sits within a few millivolts of 0 V, so the plates start where they would. From then on only the circuit holds them, at the level where they sit in operation. tests/test_lane_deck.py checks that every bleeding node of cells/frontend.sp is held.

With the plates held to vss_die, the lane at typical and cold (`signoff sim` of the lane on d6ebdeb, 2 ps step cap, schematic) gave:

| Corner | Smallest eye, lane (mV) | Smallest eye, model (mV) | eye_error_pct | Before, CI run of 09d8957 |
|---|---|---|---|---|
| typical | 171.3 | 172.8 | 0.9% | 145.2 mV, 19.0% |
| cold | 163.5 | 169.4 | 3.6% | 113.9 mV, 48.7% |

Bit errors stayed 0 in all three compares.

In the CI run of 21be68c, with the plates held at 0 V and the 3 ps step cap, the lane's smallest eye was 170.3, 161.0, 171.1 and 162.5 mV at typical, slow, fast and cold, and eye_error_pct 1.5, 2.7, 0.8 and 4.2%, so row model_agreement is met at every corner.
