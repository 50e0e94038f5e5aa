# Slicer

The slicer is a CML master-slave sampler with a 7-bit signed threshold DAC. Its output qp/qn is the sign of inp − inn − V_th at the rising edge of the 8 GHz clock (clkp above clkn) and holds for one clock period, changing about 30 ps after that edge. It draws 2.94 mA from vcc at typical, DAC included, and nothing from vdd but leakage.

## Circuit

The signal passes four stages, each a split of one tail current between two resistor loads:

- **Input stage.** Three Nx=1 devices a side, with 564 ohm of rppd between the two emitters and a separate tail on each emitter. The tails are the DAC, 1 mA in all. The stage runs continuously with a gain of 0.75 into 250 ohm loads.
- **Master.** A plain CML latch at 0.8 mA. Its track pair (two Nx=1 a side) samples the input-stage outputs while clkn is high and its latch pair (two a side) holds while clkp is high.
- **Slave.** A CML latch at 0.4 mA, transparent while clkp is high.
- **Output stage.** A pair at 0.7 mA into 430 ohm, which gives the 0.3 V single-ended data level for one XOR input and its wire.

The threshold DAC acts on the input stage and not on the master. An earlier version put it on the master's clocked tails, and its threshold fell to about half while the clock crossed (see the failure notes). The input stage also keeps the master's clock pair out of saturation. The master track pair sits on the stage outputs near vcc − 0.2 V, so its emitters are well above the 1.3 V slicer clock.

Dummy npn devices (base and emitter tied to the driving node, collector on the opposite output) sit beside the master and slave track pairs. They cancel the collector-base charge that a deciding stage would otherwise push back into the stage before it. Without them the slave gave 11 mV of hysteresis.

Every stage drops a little common mode in a shift resistor, so that each collector-base junction stays within about 0.15 V of forward bias at the design swings.

| Stage | Tail | Shift | Load | Swing, single-ended | Static forward bias it sets |
|---|---|---|---|---|---|
| input stage | 1.0 mA (DAC) | 80 ohm, 0.08 V | 250 ohm | 0.25 V | 0.13 V on the input pair |
| master | 0.8 mA, Nx=3 | 112 ohm, 0.09 V | 188 ohm | 0.15 V | 0.16 V on its track pair, 0.15 V on its latch |
| slave | 0.4 mA, Nx=2 | 375 ohm, 0.15 V | 250 ohm | 0.10 V | 0.16 V on its track pair |
| output | 0.7 mA, Nx=3 | none | 430 ohm | 0.30 V | 0.15 V on the output pair |

The clocked tails and the output tail are npn13G2 on vbt with about 0.1 V on their rppd emitter resistors, as the shared rule asks. The master and slave clock pairs are Nx=2 each.

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | CTLE output, about 2.15 V common mode, up to ±300 mV differential |
| clkp, clkn | in | 8 GHz, about 1.3 V common mode, 300 mV differential peak or more |
| code6 | in | CMOS on vdd, high for a positive threshold |
| code5 … code0 | in | CMOS on vdd, threshold magnitude, binary |
| qp, qn | out | vcc − 0.15 V common mode, 0.3 V single-ended swing |
| vbt | in | tail bias from the bias cell |
| vcc, vdd, vss | supply | 2.5 V, 1.2 V, 0 V |

## Threshold DAC

Each magnitude bit has four equal sources of half its current, two on each emitter of the input stage. At code 0 one source on each side runs. A set bit switches to both sources on one side, emitter_n when code6 is high. Moving the bit current I_k from one emitter to the other shifts the balance point of the pair by I_k times half the degeneration resistor. With all 63 units making up the stage's 1 mA,

V_th(code) = code × I_LSB × R_degen / 2, with I_LSB = 1 mA / 63 and R_degen = 564 ohm,

which comes to 4.3 mV a code at typical once the few percent lost in the sign switch of the moved sources is taken off. A positive code raises the threshold, so qp goes high only when inp − inn exceeds it. At the balance point both input devices carry the same current, so their 1/gm does not enter the step.

The source currents are set by rppd emitter resistors, the same kind as xrdegen, so the step follows the resistor ratio times the sources' emitter voltage (vbt less a Vbe). That voltage comes from the bias cell. The present cell gives 0.106 V on its emitter resistor at typical and 0.080 V at the cold corner, and the step falls with it (table below). A bias that holds 0.1 V would leave only the Vbe density term, a few percent.

The switches are NMOS in the emitter legs, driven from the code pins by one inverter a bit and one for the sign. A source that is switched off lets its emitter float, so its current takes about a nanosecond to die away after a code change. The trim sequence waits 8 word clocks, which is far longer.

## Sizes and offset

The kit draws HBT mismatch as a 10 % area spread per instance, whatever the Nx. A pair of single instances therefore has about 3.6 mV of ΔVbe (1σ), and only more instances help. More instances load the nodes. A variant with three master track and latch devices a side showed 7.5 mV between the thresholds after a high and after a low decision at the slow corner. rppd matching was taken from a run of 20 instances with the kit's mismatch section (about 1.8 % divided by the square root of the area in um²).

Mismatch has not been run on the slicer. The estimate below scales each source by the input-referred shift that a 2 mV offset caused in a nominal run at typical.

| Source | Size | Shift a mV causes at the input | Estimate, 1σ |
|---|---|---|---|
| input pair | 3 × Nx=1 a side | 1.06 | 2.3 mV |
| DAC sources at code 0 | bits 4, 5 at Nx=1, 2; rppd 8 to 94 um² | 0.28 mV per µA of imbalance | 2.5 mV |
| input-stage loads | rppd 4 × 3.6 um | 1.3 | 0.8 mV |
| master track pair | 2 × Nx=1 a side | 1.47 | 3.8 mV |
| master latch | 2 × Nx=1 a side | 1.40 | 3.6 mV |
| master loads | rppd 2 × 1.2 um | 1.4 | 1.2 mV |
| total | | | 6.4 mV, so about 19 mV at 3σ |

This is about twice the 10 mV (3σ) that the plan assumed. With it the outer threshold of 240 mV plus 19 mV of offset still lies within the measured 270 mV reach at typical, but not within the 258 mV that the cold corner shows with the present bias cell. Halving the estimate would take about four times as many master devices, and three a side already slowed the input stage too much.

## Testbench

benches/slicer.sp is a plain deck with one slicer and its bias cell. The clock comes through 50 ohm a side with 25 ps edges (0 to 100 %) at 300 mV differential peak. The data source is 200 ohm a side, about one CTLE load. Each output carries an npn follower at about 0.3 mA, 20 fF for the rest of the XOR input and 30 fF of wire. The data common mode is vcc − 0.35 V and the clock common mode one Vbe (of an Nx=1 device at 0.5 mA) lower, which gives 2.15 V and 1.31 V at typical and 2.03 V and 1.10 V at the cold corner.

model/slicer_measure.py writes two files beside the deck for every run. stimulus.sp holds the differential data waveform around the common mode and the seven code pins, which stay at one code for the whole run. settings.sp holds the common modes, the clock swing and timing, and the stop time. Every run starts from the operating point at its code, in a folder of its own. `measure()` makes the following runs at one corner:

| Runs | Count | What they give |
|---|---|---|
| levels | 1 | rails and one Vbe, operating point only |
| offset | 9 | two bisections at code 0, after a high and after a low decision, to 0.12 mV |
| code +63 | 2 | a ramp of 8 mV steps over ±120 mV, then one of 1 mV steps over ±6 mV |
| code −63 | 1 | a ramp of 1 mV steps around the mirror image of code +63 about the offset, and the two ramps of code +63 only if that misses |
| further codes | 1 each | a ramp of 1 mV steps around the line between the end codes |
| clock to output | 1 | ±100 mV inputs in turn, mean over five edges |
| sampling window | 7 | setup and hold searched side by side, one test of each in every run |
| full-scale inputs | 2 | ±300 mV at codes ±63 for the forward bias, tail Vce and supply |

The offset bisection gives the threshold at code 0. The step is the least-squares slope over codes ±63 and any further codes that the caller lists. Without further codes `measure()` makes 23 runs, which took 59 CPU seconds at typical and 62 at the cold corner. The model stage of the lane bench lists 14 codes, which makes 35 runs and 107 and 112 CPU seconds. With those 14 codes the step differs from the slope between the end codes by less than 0.1 %. Code 0 has no full-scale run, because the worst forward bias is on the input pair at an end code (242 mV at typical, against 216 mV at code 0).

## Measured figures

These are schematic figures from the earlier version of the measurement script (`--aperture` option), with the bias cell that doc/bias.md replaced, one run a corner, with no mismatch.

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| offset at code 0, mV | 0.00 | 0.52 | −0.02 | 0.08 |
| threshold step, mV | 4.30 | 4.46 | 4.39 | 3.31 |
| range from code 0, smaller sign, mV | 270 | 281.5 | 275.5 | 209 |
| largest INL, LSB | 0.15 | 0.52 | 0.35 | 0.35 |
| clock to output, ±100 mV input, ps | 29.5 | 35.6 | 23.9 | 33.4 |
| clock to output, ±4 mV input, ps | 40.1 | 59.7 | 28.2 | 48.6 |
| setup, 5 mV after −100 mV, ps | 21.1 | 29.1 | 17.9 | 24.8 |
| hold, 5 mV before −100 mV, ps | 8.7 | 19.0 | 7.0 | 11.1 |
| threshold after a 0 less threshold after a 1, mV | 0.15 | 0.94 | 0.06 | 0.12 |
| worst collector-base forward bias, mV | 242 | 253 | 249 | 185 |
| least Vce of a conducting tail, mV | 392 | 394 | 442 | 204 |
| supply from vcc, mA | 2.94 | 2.73 | 3.41 | 2.05 |

The offset is the mean of two bisections on a DC input, one on samples that follow a +100 mV decision and one on samples that follow a −100 mV decision, in eleven runs that serve both. Their difference is the hysteresis row. Thresholds for all 126 non-zero codes come from a rising ramp of 1 mV steps across ±6 mV of the value predicted from codes 0 and ±63, one run per code. The step is the least-squares slope over codes ±1 to ±63. Setup and hold are bisections on the time of a 100 mV step against a 5 mV decision, measured from the clock crossing at the slicer pins. The forward bias and tail Vce are the worst values over runs at codes 0, +63 and −63 with ±300 mV inputs and 20 ps data edges.

The worst forward bias is always on the input pair, during a full-scale step at code ±63. It is a transient of about 20 ps, in which the DAC capacitance on the emitters pulls extra current through the pair. The next worst are the slave track pair (219 mV at typical, 164 mV at cold), the dummies beside it (200 mV and 152 mV) and the master track pair (193 mV and 152 mV). Everything else stays below 170 mV at typical and 130 mV at the cold corner.

A 4 mV input is resolved within the clock half period at every corner. At the slow corner its output crossing comes 59.7 ps after the clock edge, against 62.5 ps for the half period. The usable sampling window for a small signal next to a large one is setup plus hold, 30 ps at typical and 48 ps at the slow corner.

## Sampling instant

The lane places the slicer's own sampling instant, not its clock crossing, on the eye centre. `measure()` returns that instant as aperture_ps, counted from the rising crossing of clkp over clkn at the slicer pins. It is the centre of the window in which a 5 mV input next to a −100 mV one must be stable, (hold − setup) / 2. A negative figure means that the slicer samples before its clock crossing.

Setup and hold are taken between the 50 % crossing of the data and the clock crossing, both at the slicer pins. Each run carries one setup test (a step from −100 to +5 mV, sampled at edge 3) and one hold test (+5 mV, then a step to −100 mV, sampled at edge 6). Two samples of −100 mV between them clear the slicer's state. Behind its 200 ohm source the data at the pins lags by 3.6 ps, and a window referred to the source would put the centre 3.6 ps earlier (−6.2 ps at typical).

These are schematic figures from `python3 -m model.slicer_measure --corner NAME --small-input` on benches/slicer.sp, with all 126 non-zero codes in the step fit, at commit 330f6e9.

| Figure | typical | cold |
|---|---|---|
| offset at code 0, mV | 0.02 | 0.02 |
| threshold step, mV | 4.25 | 4.11 |
| range from code 0, smaller sign, mV | 267 | 258 |
| clock to output, ±100 mV input, ps | 29.2 | 33.7 |
| clock to output, ±4 mV input, ps | 39.9 | 43.8 |
| setup, ps | 17.5 | 19.7 |
| hold, ps | 12.4 | 12.0 |
| sampling instant (aperture_ps), ps | −2.6 | −3.9 |
| worst collector-base forward bias, mV | 242 | 242 |
| least Vce of a conducting tail, mV | 396 | 177 |
| supply from vcc, mA | 2.90 | 2.60 |

We ran the sampling window alone with other search settings to see how far the figure moves:

| Search | typical, ps | cold, ps |
|---|---|---|
| 7 steps, 5 mV after 100 mV (as measured) | −2.6 | −3.9 |
| 5 steps | −2.9 | −3.9 |
| 9 steps | −2.6 | −3.7 |
| 11 steps | −2.6 | not run |
| 2 mV small input | −1.3 | −2.4 |
| 10 mV small input | −2.9 | −3.9 |
| 50 mV large input | −3.5 | −4.8 |
| 200 mV large input | −0.7 | −1.4 |

The number of steps moves the figure by 0.3 ps at most, about half the 0.6 ps resolution of seven steps. The input sizes move it more, because the hold time grows with the large step that follows the small input (9.3 ps after 50 mV and 15.4 ps after 200 mV at typical). Over every setting we tried the slicer samples between 0.7 and 4.8 ps before its clock crossing.

## Open points

- With the present bias cell the step at the cold corner is 4.11 mV and the range 258 mV, only 3 % and 2 % above the 4.0 mV and 252 mV that the specification needs.
- The master's clocked tail has 0.18 V of Vce at the cold corner with the present bias cell, short of the 0.3 V rule. With the clock one Vbe below the data, the clock-pair emitters sit near 0.3 V there.
- The untrimmed offset estimate is 19 mV at 3σ, not 10 mV.
- With the present bias cell the input pair reaches 0.24 V of forward bias at typical and at the cold corner, for about 20 ps at each full-scale step with the DAC at an end code. This is beyond the 0.2 V rule.
- At the fast corner the slicer draws 3.4 mA, mostly because the present bias cell gives 17 % more tail current there.

## Latch bench

benches/latch.sp is the deck bench `latch` for the rows latch_offset, dac_range and dac_step. One slicer sits behind the CTLE's output impedance (200 ohm a side at vcc less 0.35 V), its clock comes from the lane's 8 GHz buffer (clkbuf_cml slicer=1) driven as in the lane, with the route and the clock pairs of the other five slicers and the first divider as load, and its outputs drive the XOR input. The .control block runs the trim search that the logic runs: with the inputs shorted it bisects the 7-bit code for the point where the slicer reads half ones. It then finds the threshold at the trimmed code (the offset after trim), at code 0 and at codes +63 and -63, each by a search on the input level after decisions of both signs, and prints offset_mv, range_mv (the smaller reach of the two signs from code 0) and step_mv (the span over 126 codes). signoff runs it in 16 fixed-seed mismatch samples at each corner, and a sample keeps its mismatch across alterparam and reset.

Schematic figures from the CI run of commit acf2372 (`signoff run signoff/pam4rx.toml`), 16 samples a corner:

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| offset after trim, worst (mV) | 2.0 | 2.3 | 2.5 | 3.0 |
| range from code 0, smaller sign, least (mV) | 268.1 | 271.1 | 269.4 | 264.4 |
| step (mV) | 4.31 to 4.82 | 4.37 to 4.98 | 4.31 to 4.70 | 4.20 to 4.68 |
| offset before trim, 1 sigma (mV) | 8.6 | 16.0 | 6.2 | 7.3 |
| offset before trim, extremes (mV) | -15.0, +9.0 | -29.0, +23.3 | -12.0, +6.5 | -11.5, +12.5 |
| trim code | -2 to +3 | -5 to +6 | -2 to +3 | -2 to +3 |

A sample took about 45 CPU seconds. The offset before trim is larger than the estimate above at slow (16 mV, 1 sigma). The trim covers it, because the range from code 0 is at least 264 mV in every sample against an outer threshold near 240 mV. The first runs with the 564 ohm degeneration resistor missed the 252 mV range in six samples (doc/failures/latch-dac-range-spread.md).

At the crossed corners (doc/corners.md) the bench met its rows at fast_transistors_slow_passives, but at fast_hot_low four samples found no operating point at code +63, and at slow_transistors_fast_passives one sample with -32.7 mV of offset before trim sent the trim search the wrong way. Both are faults of the bench's search and start, listed in signoff/pending (latch-bench-crossings).
