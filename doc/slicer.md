# Slicer

The slicer is a CML master-slave sampler with a 7-bit signed threshold DAC. Its output qp/qn is the sign of inp − inn − V_th at the rising edge of the 8 GHz clock (clkp above clkn) and holds for one clock period, changing about 30 ps after that edge. It draws 2.94 mA from vcc at typical, DAC included, and nothing from vdd but leakage.

## Circuit

The signal passes four stages, each a split of one tail current between two resistor loads:

- **Input stage.** Three Nx=1 devices a side, with 620 ohm of rppd (xrdegen, 4 × 9.3 um) between the two emitters and a separate tail on each emitter. The tails are the DAC, 1 mA in all. The stage runs continuously with a gain of about 0.7 into 250 ohm loads.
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

V_th(code) = code × I_LSB × R_degen / 2, with I_LSB = 1 mA / 63 and R_degen = 620 ohm,

which comes to about 4.7 mV a code at typical once the few percent lost in the sign switch of the moved sources is taken off. A positive code raises the threshold, so qp goes high only when inp − inn exceeds it. At the balance point both input devices carry the same current, so their 1/gm does not enter the step.

The source currents are set by rppd emitter resistors, the same kind as xrdegen, so the step follows the resistor ratio times the sources' emitter voltage (vbt less a Vbe). That voltage comes from the bias cell. The present cell gives 0.106 V on its emitter resistor at typical and 0.080 V at the cold corner, and the step falls with it (table below). A bias that holds 0.1 V would leave only the Vbe density term, a few percent.

The switches are NMOS in the emitter legs, driven from the code pins by one inverter a bit and one for the sign. A source that is switched off lets its emitter float, so its current takes about a nanosecond to die away after a code change. The trim sequence waits 8 word clocks, which is far longer.

## Sizes and offset

The kit draws HBT mismatch as a 10 % area spread per instance, whatever the Nx. A pair of single instances therefore has about 3.6 mV of ΔVbe (1σ), and only more instances help. More instances load the nodes. A variant with three master track and latch devices a side showed 7.5 mV between the thresholds after a high and after a low decision at the slow corner. rppd matching was taken from a run of 20 instances with the kit's mismatch section (about 1.8 % divided by the square root of the area in um²).

The estimate below was made with the earlier 564 ohm degeneration resistor, before any mismatch run. It scales each source by the input-referred shift that a 2 mV offset caused in a nominal run at typical. The latch bench now measures the offset with the kit's mismatch sections (below).

| Source | Size | Shift a mV causes at the input | Estimate, 1σ |
|---|---|---|---|
| input pair | 3 × Nx=1 a side | 1.06 | 2.3 mV |
| DAC sources at code 0 | bits 4, 5 at Nx=1, 2; rppd 8 to 94 um² | 0.28 mV per µA of imbalance | 2.5 mV |
| input-stage loads | rppd 4 × 3.6 um | 1.3 | 0.8 mV |
| master track pair | 2 × Nx=1 a side | 1.47 | 3.8 mV |
| master latch | 2 × Nx=1 a side | 1.40 | 3.6 mV |
| master loads | rppd 2 × 1.2 um | 1.4 | 1.2 mV |
| total | | | 6.4 mV, so about 19 mV at 3σ |

This is about twice the 10 mV (3σ) that the plan assumed, and the latch bench measured more again at the slow corner (16 mV, 1σ, CI run of acf2372). Halving the offset would take about four times as many master devices, and three a side already slowed the input stage too much. The DAC range covers it instead (latch bench below).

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

These are schematic figures from the earlier version of the measurement script (`--aperture` option), with the bias cell that doc/bias.md replaced and the 564 ohm degeneration resistor, one run a corner, with no mismatch.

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

These are schematic figures from `python3 -m model.slicer_measure --corner NAME --small-input` on benches/slicer.sp, with all 126 non-zero codes in the step fit, at commit 330f6e9, with the 564 ohm degeneration resistor.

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

## Latch bench

benches/latch.sp is the deck bench `latch` for the rows latch_offset, dac_range and dac_step. One slicer sits behind the CTLE's output impedance (200 ohm a side at vcc less 0.35 V). Its clock comes from the lane's 8 GHz buffer (clkbuf_cml slicer=1) driven as in the lane, with the route and the clock pairs of the other five slicers and the first divider as load, and its outputs drive the XOR input. signoff runs it in 16 fixed-seed mismatch samples at each corner, and a sample keeps its mismatch across alterparam and reset.

### Threshold runs

Every run holds one code and starts from the operating point at that code, because a DAC source switched off in mid-run takes about a nanosecond to die away. Within a run the input is a successive approximation. The input starts at the window centre, and the slicer samples a kick of +100 mV or −100 mV around the code's expected threshold before each level under test. The deck steps the level by half the window, a quarter and so on against the decision it got, and the control block reads every level and decision back. A threshold is the midpoint between the highest level read as 0 and the lowest read as 1. A level whose output is still unresolved at the read time is taken as the threshold.

| Run | Code | Window | Steps |
|---|---|---|---|
| code 0 | 0 | ±32 mV around zero input | 6 after high kicks and 6 after low kicks, averaged |
| end codes | +63, −63 | ±40 mV around the code-0 threshold ± 300 mV | 6, after high and low kicks in turn |
| probe | bisection | input at zero | 1 after a high kick and 1 after a low kick |
| final pair | the two codes around the trim point | ±16 mV around zero input | 5 after high kicks and 5 after low kicks, averaged |

A threshold run that reads the same decision at every level has its threshold outside the window. Its window then moves by one and a half widths to that side, and a threshold that three windows do not hold stops the sample.

### Trim search

The search is the logic's (doc/logic.md). Code −63 must read ones and code +63 zeros, which the thresholds of the end codes show, or the trim flag rises and the slicer stays at code 0. The bisection between −63 and +63 then starts with a probe at code 0, so the decision at code 0 with the inputs at zero sets the side of the search. A probe reads ones when the slicer decides 1 at zero input after both a high and a low kick. A code that reads ones becomes the lower bound and any other the upper bound, until the two are adjacent. Once the bounds lie within three codes of each other, probes are run as final-pair runs, so that their thresholds are known as well. The bench keeps the code of the final pair whose threshold lies nearer zero, which is the code whose count lies nearer half when noise spreads the decisions.

| Figure | Meaning |
|---|---|
| offset_mv | magnitude of the threshold at the trimmed code, at code 0 when the trim flag is set |
| range_mv | smaller of threshold(+63) − threshold(0) and threshold(0) − threshold(−63) |
| step_mv | (threshold(+63) − threshold(−63)) / 126 |
| untrimmed_mv | threshold at code 0 |
| hysteresis_mv | threshold at code 0 after low kicks less that after high kicks |
| trim_code, trim_flag | the code kept and the logic's trim flag |
| runs | runs made |

The deck prints no figures, so that every row fails as not measured, when a kick is not decided as sent, a run does not reach its stop time or leaves no data of its own, the slicer clock crosses more than 25 ps away from the edge that the input sequence assumes, or no window holds a threshold. signoff voids a sample on any ngspice error.

Each DAC source that its code turns off starts the operating point from a nodeset at 0.45 V (float_level), and every other DAC source node from its running level. Without this the operating point at code +63 failed in 4 of 16 samples at fast_hot_low (doc/failures/latch-dac-floating-start.md). The nodesets name nodes inside the slicer's DAC, so they must follow any change to it.

### Thermal start

In the lane the slicer is clocked without pause, so the side that holds follows the decisions. In the middle slicers each side of a latch conducts about half the time and both sides of a pair run at one temperature. The outer slicers decide one way for about 75% of the symbols, so their halves differ by up to about 1.8 K (doc/lane.md), a split that follows the data rather than the solver's choice. Each run of the bench starts from an operating point with the clock high, where the master holds a decision that the solver chose, and that side would start about 3 K warmer and move the threshold through the run (doc/failures/latch-start-self-heating.md). Until the first clock edge a behavioural source at each thermal node of the master latch, the slave's track pair, the slave latch and the output pair holds it at the mean rise of its group. The sources move heat within a group and keep its total. From the first edge each device heats with its own decisions. tests/test_latch_deck.py checks that each group is one pair on a shared emitter of cells/slicer.sp.

The parameter forced_offset (V, default 0) is a source in series with inn. It adds to the slicer's own offset, so that the search can be tried on offsets that no sample has. `make latch-forced` runs the bench at typical on two samples with +40 mV and with −40 mV.

### Results

Schematic figures with the thermal start, from `signoff sim signoff/pam4rx.toml latch --corner typical -j 3` and `signoff sim corners/crossed.toml latch --corner NAME --samples 16 -j 2`, 16 mismatch samples a corner. The runs used the working tree of commit eab469c, from which only comments and documents differed, on a machine that other runs shared. The wall time a sample is that of its own run folder.

| Figure | typical | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives | Limit |
|---|---|---|---|---|---|
| Samples with figures, of 16 | 16 | 16 | 16 | 16 | 16 |
| Offset after trim, largest magnitude (mV) | 2.00 | 2.00 | 2.16 | 2.00 | at most 6 |
| DAC range from code 0, smaller sign, least (mV) | 274.4 | 274.4 | 277.6 | 270.6 | at least 252 |
| DAC step (mV) | 4.37 to 4.87 | 4.37 to 4.93 | 4.41 to 5.02 | 4.31 to 4.73 | stretch, no limit |
| Untrimmed offset (mV) | −15.0 to 12.0 | −22.7 to 18.5 | −27.7 to 21.2 | −12.0 to 9.0 | |
| Threshold after a low less after a high kick, at code 0 (mV) | −2.0 to 0.0 | −1.5 to 0.0 | −2.1 to −0.5 | −2.0 to 0.0 | |
| Trim code | −3 to 3 | −4 to 5 | −4 to 6 | −2 to 3 | |
| Runs a sample | 10 to 11 | 10 to 11 | 10 to 11 | 10 to 11 | |
| Wall time a sample, mean (s) | 67 | 79 | 79 | 66 | |

Sample 2 at slow_transistors_fast_passives, which read 8.3 mV with the earlier start, reads 1.75 mV. The slow, fast and cold corners run in CI.

The same bench before the thermal start, at commit 358ee61:

| Figure | typical | slow | Limit |
|---|---|---|---|
| Samples with figures, of 16 | 16 | 16 | 16 |
| Offset after trim, largest magnitude (mV) | 4.00 | 3.55 | at most 6 |
| DAC range from code 0, smaller sign, least (mV) | 269.4 | 271.1 | at least 252 |
| DAC range, greatest (mV) | 303.1 | 309.5 | |
| DAC step (mV) | 4.30 to 4.82 | 4.37 to 4.98 | stretch, no limit |
| Untrimmed offset (mV) | −18.0 to 9.0 | −29.0 to 23.3 | |
| Untrimmed offset, 1σ (mV) | 8.5 | 16.0 | |
| Threshold after a low less after a high kick, at code 0 (mV) | −2.0 to −0.5 | −1.7 to 0.3 | |
| Trim code | −2 to 4 | −5 to 6 | |
| Runs a sample | 10 to 11 | 10 to 11 | |
| CPU a sample (s) | 75 | 82 | |

The CPU time is the user time of the whole `signoff sim` run divided by 16, on a machine that other runs shared. The CI run of acf2372, with the earlier search and start, gave at most 2.0 mV after trim and −15.0 to 9.0 mV before trim at typical. The difference comes from the start of the operating point (open points).

`make latch-forced` at commit 358ee61 (typical, samples 1 and 2):

| forced_offset (mV) | Sample | Untrimmed (mV) | Trim code | Offset after trim (mV) | Range (mV) |
|---|---|---|---|---|---|
| +40 | 1 | 35.0 | −8 | 0.0 | 291.9 |
| +40 | 2 | 31.0 | −8 | 1.0 | 273.1 |
| −40 | 1 | −38.8 | 9 | 3.5 | 290.6 |
| −40 | 2 | −41.5 | 10 | 4.0 | 280.6 |

Both signs were trimmed on the side that the probe at code 0 gave, in 12 runs a sample (86 CPU seconds), and latch_offset and dac_range were met. The untrimmed offsets lie 3 to 4 mV nearer zero than the forced offset plus the sample's own (−2.0 and −5.0 mV at typical), because code 0 was found in a window 48 mV off zero and the held input moves the threshold (open points).

## Open points

- With the present bias cell the cold corner has the least DAC range, 264.4 mV in the CI run of acf2372 against the 252 mV that the specification needs, and the step there went down to 4.20 mV. The range follows vbt, so the mismatch of the lane's shared bias cell is a gain error of every slicer's DAC (doc/failures/latch-dac-range-spread.md).
- The master's clocked tail has 0.18 V of Vce at the cold corner with the present bias cell, short of the 0.3 V rule. With the clock one Vbe below the data, the clock-pair emitters sit near 0.3 V there.
- The untrimmed offset is 16 mV (1σ) at the slow corner, against the 10 mV (3σ) of the plan.
- With the present bias cell the input pair reaches 0.24 V of forward bias at typical and at the cold corner, for about 20 ps at each full-scale step with the DAC at an end code. This is beyond the 0.2 V rule.
- At the fast corner the slicer draws 3.4 mA, mostly because the present bias cell gives 17 % more tail current there.
- Until commit eab469c the threshold that the bench reads depended on the state in which the operating point left the master latch, through the self-heating of its devices, and the two codes of the final pair lay up to 3.9 steps apart (sample 2 at slow_transistors_fast_passives, 8.3 mV after trim). The thermal start above holds each pair at one temperature until the first edge, and the same sample now reads 1.75 mV (doc/failures/latch-start-self-heating.md).
