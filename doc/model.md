# Link model

The model stage runs at every corner as signoff's bench model, and as the first part of bench lane. It measures the front end, one slicer and the clock path in their own ngspice decks, fits the pulse response at the slicer inputs, places the sampling instant, estimates a bit error rate for each of the three PAM4 eyes and trains the RTL in Icarus on the result. The code is in model/bench.py, with the model's functions in model/link.py.

## Runs

The decks of the stage do not depend on each other, so they run side by side in a pool of threads. Each worker runs one deck at a time, in a folder of its own, with one ngspice thread. Only the slicer's levels (an operating point of one diode) run first, because every slicer chain starts from them.

| Run | Deck | Stimulus | Length |
|---|---|---|---|
| fit0, fit1, fit2 | benches/step.sp | 56 symbols of Gray PRBS-9, then the last level held for 8 UI | 4.1 ns each |
| step1, step3 | benches/step.sp | a step to the inner or the outer level | 2.6 ns each |
| clock | benches/clock.sp | the bench's 8 GHz clock | 2 ns |
| slicer_codes | benches/slicer.sp | offset bisection (9 runs), then the end codes from code 0's threshold (3 or more runs) | one run at a time |
| slicer_window | benches/slicer.sp | setup and hold search (7 runs) | one run at a time |
| slicer_swing+63, slicer_swing-63 | benches/slicer.sp | full-scale inputs at an end code | one run each |
| slicer_delay | benches/slicer.sp | clock to output at 100 mV | one run |
| noise | benches/noise.sp | .noise of the front end at the slicer inputs, the transmitter idle | 100 kHz to 100 GHz, 40 points a decade |

The pool has one worker a run and at most the cores (os.cpu_count()) over the four locked corners, two on 8 cores, because signoff runs the corners side by side and the model and lane benches each run a model stage. At one worker a core at each corner, the four model stages of a CI run had started about 36 ngspice runs on 8 cores. The environment variable PAM4RX_WORKERS sets another size. Runs start longest first. When a run fails, no further run starts, the runs already going are left to finish so that no ngspice is left behind, and the stage stops with the first failure in start order, naming its run. No model.json is written then.

The slicer figures are those of slicer_measure.measure with no further codes in the step fit. A test holds the two equal on runs with known answers, with the worst end code on either side.

## Pulse fit

The pulse response is fitted by least squares to the three fit runs at once. Their sequences are consecutive stretches of 56 symbols of Gray-coded PRBS-9 (x^9 + x^5 + 1, all ones as seed, two bits a symbol, MSB first). The lane sends Gray PRBS-7 and its compared window covers that sequence's whole period, so the fit takes another polynomial. No stretch of 8 symbols of the fit runs occurs in the lane's sequence, and a test checks it. The lane's comparison of the model is therefore out of sample.

The fit takes the transmitter as it is. Before the first symbol it sends zero, and after the last it holds that level, which the last 8 UI of each run carry (doc/failures/model-fit-zero-after-pattern.md). The outer levels are weighed by the CTLE compression that the two steps give.

- One row is taken for each unit interval of each run from the first symbol's start, 64 a run and 192 in all.
- The unknowns are the pulse at every 0.25 ps phase of a unit interval, from 2 UI before a symbol's start to 20 UI after it, and one offset common to all runs.
- Each phase is its own least-squares problem over the same rows.

A test builds the response of a known impulse through the transmitter's own PWL (sources.transmitter_sources) to the same three runs, with a 3 mV offset, and the fit recovers the one-symbol response within 2 uV. The fit that took zero after the last symbol misses it by 17.7 mV.

With the held level the fitted pulse is also smooth where two unit intervals meet. The largest step there is 0.4 mV at typical and slow, the same as between neighbouring points of the grid. The old fit stepped by up to 4.2 mV there (refit of the run of commit d97611b at typical), and that step caused the spike in the earlier bathtub.

## Sampling instant and eyes

The sampling instant is the centre of the model's timing opening at 1e-12, the span of phases over which the estimate below stays at or below 1e-12 for the worst eye. A bang-bang detector on the data edges would settle there, as its early and late votes balance. The search starts from the point of the pulse's 0.25 ps grid that maximises the smallest peak-distortion eye over the ±2.5 ps window of deterministic jitter (the largest vertical eye). That instant sits on the steep side of the opening, because the eye falls fast towards earlier instants, where the first post-cursor still falls. The bathtub is walked from it in steps of 0.125 ps over a unit interval either side, and the centre of the open run around it is taken, on the same 0.125 ps lattice. When the largest vertical eye is itself not open, the run around the lowest estimate within a unit interval is taken, and with no open phase at all the stage stops with an error.

Every use of the instant follows it: the cursors, the PRBS eye by superposition, the estimate, model.json (the cursors that training takes), pulse.json and the lane's clock phase. The lane's clock phase follows from the instant, the measured clock path delay and the slicer's own sampling instant (its aperture). The model dict that the stage hands to the lane's compare carries the pulse and its grid ("time", "pulse"), the instant ("sample_time") and everything needed to compute the model's eyes at any other instant with link.cursors and link.sequence_samples. It also carries the opening's early and late edge ("opening") from the start of a symbol at the transmitter, the timing on which compare.model_samples measures the lane's own instants. The lane prints the timing margin of its mean sampling phase against those edges, early and late, and the smaller of the two (timing_margin_ps) is held to at least 6.25 ps (0.1 UI) by the row timing_margin. The model's own margins are equal by construction, so the row reads the lane's instant.

| Figure | Meaning |
|---|---|
| sample_time_ps | sampling instant on a 0.125 ps lattice from the largest vertical eye, from the transmitter's time zero (symbol 0 starts at 100 ps) |
| sample_shift_ps | the instant less the instant of the largest vertical eye |
| opening_early_ps, opening_late_ps, opening_width_ps | edges of the opening at 1e-12 from the instant, and its width |
| main_cursor_mv, isi_sum_mv | main cursor, and the sum of the magnitudes of the other 14 cursors |
| eye_worst_mv | smallest eye by peak distortion at the instant |
| eye_window_mv | smallest eye by peak distortion over the jitter window |
| eye_model_mv | smallest eye of the lane's own Gray PRBS-7 at the instant, by superposition over the compared symbols |

## BER estimate

The estimate is made in the time domain, per eye, from a fixed budget and the measured noise.

| Term | Value | Source | Acts as |
|---|---|---|---|
| front end noise at the slicer inputs | 0.57 to 0.63 mV rms over the four corners (Results) | measured, run noise of the model stage | random, in the noise |
| slicer input noise | 1.0 mV rms | assumed | random, in the noise |
| total noise | 1.15 to 1.18 mV rms | root sum of squares of the two | Q(margin / noise) |
| random jitter | 0.5 ps rms | assumed | Gaussian spread of the instant |
| deterministic jitter | 5 ps peak to peak | assumed | the window of sampling instants |
| trimmed latch offset | 2.5 mV | measured, the worst of 16 mismatch samples after trim at any corner (slow), latch bench in the CI run of 2692dc3 | deterministic, on each edge |
| threshold placement | 5 mV | about one DAC step, the limit to which the logic bench holds its outer thresholds (cases slow_offset and slow_steps) | deterministic, on each edge |
| supply noise at the slicer input | 3 mV peak | assumed | deterministic, on each edge |

The two offset terms add to 7.5 mV (RESIDUAL_OFFSET in model/bench.py). The trimmed offset is the worst sample of all four corners rather than each corner's own, because the model carries one budget at every corner and 16 samples a corner say little about the worst of a lane's six slicers. After trim the worst sample lies at 1.5 (cold) to 2.5 mV (slow), against a spread of 5.5 to 12.4 mV at 1 sigma before trim, so the budget holds only for a trimmed slicer. The placement term allows about one DAC step (4.7 mV) for where training leaves a threshold. In the logic bench run of commit 4edb5b3 (`python3 -m model.logic_bench`, RTL on the link model) every trained threshold lay within 4.5 mV of its noise-free eye centre in every training case, with two exceptions: the i_low threshold of case form3 at 5.7 mV, which is a midpoint between two error edges found under noise, and case dac_range, whose outer eye centres lie beyond the DAC.

The front end noise comes from benches/noise.sp, a .noise run at the corner of the transmitter's 50 ohm a side behind its coupling capacitors, the channel, both pads with their T-coils, the front end at the lane's CTLE code (2) and the six slicers as load with their clock held so that the masters track. The output is dp - dn. KLU gives wrong noise densities, so the deck runs on Sparse. The density is flat at about 3.6 nV/rtHz up to the CTLE's peaking near 8 GHz and falls to 1.6 nV/rtHz at 40 GHz and 0.6 nV/rtHz at 100 GHz (typical). It is integrated from 100 kHz to 100 GHz. A slicer folds every frequency that reaches its input into each decision, not only the band below the symbol rate, so the band runs well past the peaking. At typical the integral is 0.45 mV to 16 GHz, 0.60 mV to 64 GHz, 0.62 mV to 100 GHz and 0.64 mV to 200 GHz, so the cut costs about 3% of the rms. The slicer's own input noise is an allowance for its input pair and latch at the decision, since ngspice's devices are silent in transient and no noise run of the clocked slicer was made. The supply term is an allowance as well. The lane's rail bounce on the die was at most 6.9 mVpp at any corner in the CI run of commit dd4dc6e, and the data path is differential, so we allow about half of that at the slicer inputs.

We use the dual-Dirac split of the jitter. The deterministic part puts the sampling instant anywhere in the ±2.5 ps window, and the random part spreads it as a Gaussian around that instant. The instants lie on a lattice of 0.125 ps, four points a sigma of random jitter. At each instant of the window:

- The eye height at every instant that the random jitter reaches comes from peak distortion there. Each eye is the main cursor times the gap between its two levels, less twice the sum of the ISI cursors' magnitudes times the largest level, with the outer levels compressed.
- The margin is half that eye less the offset and the supply noise, and its rate is Q(margin / noise), or 0.5 for a closed eye.
- The rate at the instant is the mean of those rates over the random jitter, with Gaussian weights on the lattice out to 8 sigma. An instant that far out still counts at 1e-12, since its weight is 1e-14.

Each eye keeps the highest rate over the window, and ber_log10 is the worst of the three eyes. No slope enters. Since every rate is a falling function of its eye, a pulse whose eye is nowhere larger over the instants reached never reads a better estimate at any phase, and its opening is no wider. The earlier estimate paired the worst-pattern eye with the rms slope of random data, which read the slow corner about 40 decades too well and let a lossier channel with a flatter eye read better. Tests hold the method to known answers: a one-cursor pulse with no ISI reads Q(margin / noise) within 1%, a margin falling linearly through the instant reads Q(margin / sqrt(noise² + (slope × jitter)²)) as the Gaussian sum requires, and a pulse scaled by 0.9 or with a larger post-cursor reads no better at any phase of the bathtub.

Each eye's rate is per symbol next to the eye. With Gray coding such an error flips one bit of two, so the rate per bit can be up to a factor of 2 lower, which we keep as margin. The estimate is read as clearing 1e-12 or not. At the centred instant it lies far below, beyond the -300 to which the print is floored at typical, and decades there are no figure of merit.

| Figure | Meaning |
|---|---|
| noise_frontend_mv, noise_slicer_mv, noise_total_mv | measured front end noise at the slicer inputs, assumed slicer noise, and their root sum of squares |
| ber_lower_log10, ber_middle_log10, ber_upper_log10 | estimate for each eye, log10, floored at -300 |
| ber_log10 | the worst of the three, log10 (row ber_slow) |

## Bathtub

The model stage writes its pulse response at the slicer inputs (the 0.25 ps grid from time zero), its sampling instant, the CTLE compression and the total noise to pulse.json in its run folder. The bathtub moves the instant in 0.5 ps steps over a unit interval either side and makes the same estimate at every phase, with the whole jitter window around it. At phase zero it gives the run's ber_*_log10. It is drawn with:

```
python3 -m model.plots build/sim-model-slow/spec/model/slow doc --corner slow --plots bathtub
```

The estimate falls off a cliff at each side of the opening. Outside it, the worst-pattern eye less twice the offset and supply terms is closed and the rate is 0.5. Inside, the margin soon reaches tens of sigma. The edge at 1e-12 therefore lies where the window and about 7 sigma of random jitter reach the instant at which the worst eye closes. doc/bathtub_slow.png still shows the earlier estimate at the earlier instant and is to be drawn again from a CI run.

## Results

The figures come from the model, fitted to the schematic. Each run is `signoff sim signoff/pam4rx.toml model --corner CORNER -j 1` at commit 5086da2 with PAM4RX_WORKERS=2. For comparison, the last two columns are the runs of commit de7c6bb at the largest vertical eye, with the earlier estimate and 1.5 mV of assumed noise.

| Figure | typical | slow | fast | cold | typical, de7c6bb | slow, de7c6bb |
|---|---|---|---|---|---|---|
| h0 | 299.9 mV | 304.9 mV | 290.7 mV | 314.1 mV | 299.9 mV | 304.9 mV |
| CTLE compression | 0.9953 | 0.9931 | 0.9964 | 0.9954 | 0.9953 | 0.9931 |
| front end noise, measured | 0.621 mV | 0.618 mV | 0.629 mV | 0.571 mV | | |
| slicer noise, assumed | 1.0 mV | 1.0 mV | 1.0 mV | 1.0 mV | | |
| total noise | 1.177 mV | 1.175 mV | 1.182 mV | 1.152 mV | 1.5 mV, assumed | 1.5 mV, assumed |
| sampling instant | 341.125 ps | 345.625 ps | 338.25 ps | 343.0 ps | 328.00 ps | 337.25 ps |
| shift from the largest vertical eye | +13.125 ps | +8.375 ps | +15.75 ps | +11.0 ps | 0 | 0 |
| opening at 1e-12, from the instant | -14.875 to +14.875 ps | -11.125 to +11.125 ps | -17.125 to +17.25 ps | -12.5 to +12.375 ps | | |
| opening width | 29.75 ps | 22.25 ps | 34.375 ps | 24.875 ps | | |
| main cursor | 358.4 mV | 363.6 mV | 334.6 mV | 386.8 mV | 323.6 mV | 341.7 mV |
| ISI sum | 61.6 mV | 62.6 mV | 49.8 mV | 76.7 mV | 26.9 mV | 39.8 mV |
| eye_worst_mv | 114.5 mV | 115.5 mV | 122.7 mV | 103.4 mV | 160.7 mV | 146.3 mV |
| eye_window_mv | 112.5 mV | 109.5 mV | 122.5 mV | 99.2 mV | 145.7 mV | 134.6 mV |
| eye_model_mv | 125.5 mV | 133.5 mV | 128.8 mV | 120.9 mV | 172.5 mV | 165.6 mV |
| BER, lower, middle and upper eye, log10 | below -300 | -278.4, -295.0, -278.4 | below -300 | -249.3, -260.6, -249.3 | -64.3, -65.7, -64.3 | -89.2, -92.6, -89.2 |
| clock_delay_ps | 100.2 | 95.3 | 101.7 | 99.2 | | |
| train_word_clocks | 6,942 | 6,942 | 6,812 | 6,872 | 7,082 | 7,082 |
| codes, low, mid and high, I phase | -51, 0, +50 | -50, -1, +49 | -49, 0, +48 | -54, -1, +53 | -46, 0, +45 | -47, -1, +46 |
| outer eye centres, codes (low, high) | -51.1, +50.9 | -50.7, +50.1 | -48.6, +48.7 | -57.1, +56.4 | | |
| outer eye far edges, codes (low, high) | -64.5, +64.5 | -64.6, +64.4 | -62.6, +63.0 | -70.4, +70.2 | | |
| outer edges beyond the DAC (of 4) | 4 | 4 | 0 | 4 | | |
| centring flag | raised | raised | not raised | raised | raised | raised |

The instant moved 8.4 ps (slow) to 15.75 ps (fast) later, in line with the centres that were read from the pulses of the CI run of 1298609 (8.5 to 15.75 ps). The fast corner's opening ends 33 ps after the largest vertical eye, which a search of ±31.5 ps would not have found. The main cursor is larger at the new instant, but so is the ISI, most of it in the first two post-cursors, and the smallest eye by peak distortion falls to 103 to 123 mV. Those are worst-pattern eyes. The eye of the lane's own PRBS-7 is 121 to 134 mV. The Q phase took the same codes as the I phase in every run except at fast, where its high code was +49.

The outer eyes' centres moved outward with the phase, to codes ±48.6 (fast) to ±57.1 (cold) of the 63 that the DAC reaches at the corner's measured step. Their far edges, where the errors start, lie at codes ±64.4 to ±70.4 at typical, slow and cold, beyond the DAC (outer_edges_beyond_dac = 4), and at -62.6 and +63.0 at fast, just inside. Centring takes the end code as the far edge and raises its flag, and training still ends in done. The centres stay inside the reach at the measured step (outer_centres_beyond_dac = 0), but at cold they lie 256 and 259 mV from the offset, 8 to 11 mV inside the 267 mV that the worst of the 16 latch samples reaches there. The trained codes at cold (-54, +53) sit about 3 codes inside the centres, because centring aims at the middle of the eye cut at the end code. Placing the outer threshold where its edge leaves the reach is the logic's repair (M4), and until it lands the lost margin on the outer eyes stands as recorded here.

The logic bench's cases (tests/cases/logic_typical.json and logic_slow.json) are the model.json of the typical and slow runs above. On them `python3 -m model.logic_bench` passed all nine cases (failures = 0, cases = 9, 98 CPU seconds).

### Offset budget

The table above was made with the earlier budget of 6 mV of assumed offset. The runs below compare it with the 7.5 mV of the budget above on the extracted front end. Each is `signoff sim signoff/pam4rx.toml model --corner CORNER -j 1` with PAM4RX_WORKERS=1, at commit 86e5da6 for 6 mV and 1a6535e for 7.5 mV (model, fitted to the schematic and the extracted front end). The opening is given from the sampling instant.

| Figure | typical, 6 mV | typical, 7.5 mV | slow, 6 mV | slow, 7.5 mV |
|---|---|---|---|---|
| sampling instant | 342.25 ps | 342.25 ps | 347.125 ps | 347.125 ps |
| opening at 1e-12, from the instant | -13.25 to +13.25 ps | -13.125 to +13.0 ps | -9.25 to +9.25 ps | -9.0 to +9.0 ps |
| opening width | 26.5 ps | 26.125 ps | 18.5 ps | 18.0 ps |
| BER, lower, middle and upper eye, log10 | -223.2, -233.6, -223.2 | -205.9, -215.9, -205.9 | -192.2, -206.4, -192.2 | -176.5, -190.1, -176.5 |
| clock_delay_ps | 101.36 | 101.36 | 96.75 | 96.75 |
| train_word_clocks, codes low, mid and high (I and Q) | 6,942, -52, -1, +51 | 6,942, -52, -1, +51 | 6,942, -51, -1, +50 | 6,942, -51, -1, +50 |

The larger offset takes 0.125 to 0.25 ps off each edge of the opening. The edges move by nearly the same amount, so the centre stays within one step of the 0.125 ps lattice and the sampling instant, and with it the lane's clock phase, does not move at either corner. The estimate rises by about 16 decades and stays far below 1e-12.

## Run time

| Model stage, 3 workers | typical | slow |
|---|---|---|
| wall time (s) | 463 | 641 |
| CPU time, training included (s) | 929 | 1321 |
| fit runs, wall time each (s) | 194 to 206 | 320 to 335 |
| steps and clock deck, wall time each (s) | 119 to 128 | 174 to 191 |
| training in Icarus after the last deck (s) | 63 | 41 |

Other simulations ran on the machine throughout (a load average of about 10.5 on 8 cores), so every run took longer than alone. With 3 workers the stage's wall time is about a third of its deck time plus the training. With a worker for each deck, as CI runs it on 8 cores, the longest deck sets it, a fit run of about 200 s under that load, plus the training, about 4.5 minutes in all. That figure is an estimate from the runs above, since no run with 8 workers was made. The CPU time is above the 708 s of the stage that ran one deck after another in the run of d97611b at typical, because the three fit runs simulate 12.3 ns against the 10.35 ns of the one PRBS-7 run, and the machine was loaded.

The noise run adds about 5 CPU seconds to the stage. The runs of 5086da2 at four corners, each with 2 workers, took 115 to 126 s of wall time and 209 to 230 CPU seconds, training included, on a machine shared with other runs.

## Limits of the estimate

A rate from the model is an estimate, not a measurement. It holds only as far as the budget above and the fitted pulse do, and the lane run compares far too few symbols to confirm a low rate.

- The model is linear and compresses both outer levels alike, so the lower and upper eyes always read the same.
- Both offset terms are taken at their full size on both edges of every eye, which is pessimistic, since a threshold off its centre loses margin on one edge only.
- Every instant is charged with the worst-pattern eye there, which is pessimistic against random data.
- Only the front end's noise and the trimmed offset are measured, and the threshold placement is held by the logic bench on the link model. The slicer's input noise, the jitter and the supply term are assumed, and the estimate is no better than they are.
