# CI over the hour

CI must finish within 60 minutes on 8 cores, so that the layout, its configuration and the flow still fit in 120 minutes on a machine 1.8 times slower. The CI run of 71ec3bb took 112 minutes, and that of 09d8957 took 118, two minutes short of CI's limit, because its lane decks took 9 to 15% more CPU time on the same machine. In the run of 71ec3bb the longest path was the lane bench at the fast corner, with the model stage (444 s of wall time), the start run (662 CPU s) and the lane deck (3809 CPU s) one after another. The lane deck alone is longer than the 35 minutes that a lane bench may take. The faults check added 23 minutes after it, most of it the front end deck at the slow corner.

The CI run of 21be68c took 74 minutes, with spec in 3857 s and faults in 461 s. Its longest path was again the lane bench at the fast corner, 3856 s of wall time: the model stage (425 s), the start run (561 CPU s) and the lane deck at its 3 ps cap (2635 CPU s).

Part of the time came back. The model stage runs its decks side by side, and the step deck runs on KLU. The front end deck, with its transients then still in it, now takes about 5 CPU minutes at the slow corner instead of 29 (doc/failures/frontend-slow-time-step.md). Any lever on the lane deck must leave the figures that the rows read within a tenth of their margins at typical against a run of the deck as it is. While model_agreement sat at 19.0% against its 20% limit, none that we tried met that. Once the lane started with the CTLE's switched capacitors at their operating charge (doc/failures/lane-peaking-switch-start.md), model_agreement fell to 0.9% at typical and the 3 ps step cap passed.

| Lever | What it gave | Taken or why not |
|---|---|---|
| Operating point instead of the power-up | no convergence in dynamic gmin, true gmin, source stepping or the transient operating point (doc/failures/lane-operating-point.md) | no start |
| KLU under uic | a singular matrix at the first time point, at a different node from run to run. With the rails, bias and clock buffer always in and other blocks left out, the deck ran with the front end, slicers and XORs, with the dividers, and with each of the 4 GHz demultiplexers, the 2 GHz demultiplexers, the converters and the CMOS end on its own, but failed with those four together. ngspice's KLU has no absolute pivot tolerance, which Sparse has. | no start |
| 3 ps step cap instead of 2 ps | before the front end start was mended, lane deck 2434 against 3029 CPU s at typical, with model_agreement moved from 19.0 to 17.8% against a margin of 1.0 point. After it (`signoff sim` of the lane at typical on d6ebdeb, both caps), 2101 against 2613 CPU s, with every figure a row reads within a tenth of its margin (README) | taken |
| A smooth bench clock of the same crossing slope (a tanh of a sine) at the 3 ps cap | the first 7 ns of the lane deck in 547 against 652 CPU s, the two run side by side | it moves the sampling instants, so the eyes move as with the step cap |
| Start run at a 20 ps or 50 ps cap | time step too small in a converter at 1.8 ns, also with a source that puts a time point every 5 ps through the power-up | no start |
| Faster thermal settling by a negative capacitance on each thermal node | the node's own capacitance was 1.0 to 1.25 times the model's cth, depending on the device and its bias, so a cancellation sized on cth was either weak or unstable | no steady start |
| Operating point with a nodeset on every node, from the last point of a start run to 7 ns (typical, outside CI) | Sparse ran 1300 CPU s without converging and was stopped. KLU refuses a nodeset on a node that has no matrix element of its own, such as ck_common and the ammeter nodes vcc_slicers and vcc_demux4 | no start |
| .ic on every node from that same point, with the rails settled from time zero and the package inductors' currents given | time step too small at the first time point at vcc_die. .ic cannot name the devices' internal nodes, which start at 0 V | no start |
| The power-up run once and saved (snsave), each part of the window continued from it side by side (snload) | the clock deck resumed within 0.75 mV of its continuous run, but the lane deck stopped with a segmentation fault at the first step after snload. Bisected with short runs and valgrind, the coupled inductors of the channel and the T-coils, together with the kit's HBT models that use temper, make ngspice read and write freed memory when the temperature setup runs again on resume. `.option indverbosity=0` let the whole lane deck resume. The channel's two lossless lines did not get their delay history back from the snapshot, so the first 90 ps after a resume are not trusted | not taken yet. The lines' history must be carried, and each part of the window needs its own preamble and tail, about 4 ns of lane time a part, so the CPU time of the whole CI grows |
| The start run beside the model stage, on codes 0 before training | its steady rises moved by up to 6.7 K (XOR devices, whose static state follows the slicers' decisions) and 1.9 K (slicer DAC devices) against the trained codes | the start run needs the trained codes |

The lane deck's time is otherwise set by its circuit, 17,796 equations at the step cap or below it, with half of the time in the devices and most of the rest in Sparse's factor and solve.

The front end's transients now have a deck of their own (frontend_transient, benches/frontend_transient.sp), so the T-coil fault reruns only the AC deck, 25 to 68 s a corner in the CI run of 21be68c against about 600 s before.

## Levers taken after the CI run of 21be68c

A CI run of 1298609 on a clean clone took 79.5 minutes, with the lane bench at fast the longest path and four cores idle for its last 29 minutes. The levers below are judged by CI's wall time, not by the CPU time of the whole run.

- **Configurations side by side.** .ci/run starts one `signoff run` a configuration at once, each with its share of the cores (`-j`), waits for all and fails if any fails. signoff runs faults only after spec, so a drawn block's configuration no longer waits for pam4rx.toml.
- **Model stage workers.** Each model stage starts at most the cores over the four locked corners (two on 8 cores), where it had started one a core at each corner, about 36 ngspice runs on 8 cores.
- **A 4 ps step cap**, checked against a 2 ps run at typical and at fast (table below).
- **A start run of 10 ns** on the running lane without the CMOS blocks (doc/failures/lane-thermal-transient.md).
- **The compared window in two parts side by side**, each with its own power-up, preamble and tail (doc/lane.md). The longer part runs to 19.0 ns and the shorter to 16.5 ns, against 25 ns for the single run.

The step cap was checked with `signoff sim` of the lane at typical and at fast on 1298609 with only LANE_STEP changed, one run of each side by side with the other three (schematic, outside CI).

| Figure | typical, 2 ps | typical, 4 ps | fast, 2 ps | fast, 4 ps | tenth of the margin |
|---|---|---|---|---|---|
| bit errors, symbols, branch bits | 0, 256, 24 | 0, 256, 24 | 0, 256, 24 | 0, 256, 24 | |
| latencies (4 GHz, 2 GHz, branch) | 7, 3, -12 | 7, 3, -12 | 9, 1, -14 | 9, 1, -14 | |
| eye_min_mv | 171.2 | 167.8 | 172.3 | 170.7 | 12.1 |
| eye_error_pct | 0.94 | 2.69 | 0.32 | 1.47 | 1.9 |
| bounce_mvpp | 6.26 | 6.23 | 6.02 | 5.90 | 1.9 |
| energy_pj_per_bit | 6.3339 | 6.3339 | 7.5546 | 7.5547 | 0.12 |
| deser_margin_ps | 190.0 | 190.4 | 184.9 | 185.4 | 9.0 |
| lane deck CPU s | 1119 | 804 | 1379 | 965 | |

Every figure a row reads moved by less than a tenth of its margin at both corners, so the lane runs at 4 ps. eye_error_pct moved most, by 1.75 points at typical against 1.9.

## CI run of c4c9297

With every lever above, the whole .ci/run on a clean clone took 40 minutes (2414 s), with spec in 2020 s and faults in 345 s. The longest path was the lane bench at fast, 2020 s: the model stage (242 s of wall time), the start run (407 CPU s) and the longer part (1123 CPU s, 1311 s of wall time), with the shorter part beside it. The model benches took 329 to 363 s and started after the lanes' model stages, since signoff holds a core for each bench and corner. The parts took 59 and 60 CPU s a lane ns at fast, against 56 in a `signoff sim` of the lane at fast on commit 0f4ecf7 with the other three corners' lanes beside it (outside CI).

A second CI run on a clean clone of fec4a11, with the same benches, took 43 minutes (2579 s; spec 2146 s, faults 391 s) with the same figures, which gives an idea of the spread from run to run on this machine.

## The logic's flow queued last

signoff starts a configuration's benches in the order of the locked rows, so in pam4rx.toml the flow bench comes after the lanes, the latch samples, the model, the logic and release benches. In the CI run of 6cd0e67 it started 29 minutes into the pam4rx run and took 24 minutes on two threads, 18 of them in detailed routing, while the last lane had ended at 34.5 minutes. The flow was then the longest path, and CI took about 63 minutes (pam4rx.toml 3614 s, with spec 3208 s and faults 405 s).

The flow now runs on four threads. By the time signoff starts it the lanes are in their last minutes, and its detailed routing scales with threads. Run alone on 2a4f613 it took 880 s against 1,343 s on two threads, with the same slack and violations. A lower placement density (0.52 against 0.60) left about as many violations after the router's first pass (4,308 against 4,584), so it would not have shortened routing, and it was not kept.
