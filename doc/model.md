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

The pool has one worker a run and at most one a core (os.cpu_count()). The environment variable PAM4RX_WORKERS sets another size, and we use 3 while working on the shared machine. Runs start longest first. When a run fails, no further run starts, the runs already going are left to finish so that no ngspice is left behind, and the stage stops with the first failure in start order, naming its run. No model.json is written then.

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

The sampling instant is the point of the pulse's 0.25 ps grid that maximises the smallest peak-distortion eye over the ±2.5 ps window of deterministic jitter. The lane's clock phase follows from it, the measured clock path delay and the slicer's own sampling instant (its aperture). The model dict that the stage hands to the lane's compare carries the pulse and its grid ("time", "pulse"), the instant ("sample_time") and everything needed to compute the model's eyes at any other instant with link.cursors and link.sequence_samples.

| Figure | Meaning |
|---|---|
| sample_time_ps | sampling instant on the pulse's grid, from the transmitter's time zero (symbol 0 starts at 100 ps) |
| main_cursor_mv, isi_sum_mv | main cursor, and the sum of the magnitudes of the other 14 cursors |
| eye_worst_mv | smallest eye by peak distortion at the instant |
| eye_window_mv | smallest eye by peak distortion over the jitter window |
| eye_model_mv | smallest eye of the lane's own Gray PRBS-7 at the instant, by superposition over the compared symbols |

## BER estimate

The estimate combines a deterministic closure of each eye with a Gaussian random part, both drawn from a fixed budget.

| Term | Value | Acts as |
|---|---|---|
| noise, input-referred | 1.5 mV rms | random |
| random jitter | 0.5 ps rms | random, through the slope |
| deterministic jitter | 5 ps peak to peak | the window of sampling instants |
| residual offset | 6 mV | deterministic, on each edge |
| supply noise at the slicer input | 3 mV peak | deterministic, on each edge |

The supply term is an allowance, not a simulation. The lane's rail bounce on the die was at most 6.9 mVpp at any corner in the CI run of commit dd4dc6e, and the data path is differential, so we allow about half of that at the slicer inputs.

We use the dual-Dirac split of the jitter. The deterministic part is bounded and puts the sampling instant anywhere in the ±2.5 ps window, and the random part is Gaussian around that instant. The window is walked in steps of 0.125 ps (41 instants), half the pulse's grid. At each instant:

- The eye heights come from peak distortion there. Each is the main cursor times the gap between the eye's two levels, less twice the sum of the ISI cursors' magnitudes times the largest level, with the outer levels compressed.
- The random jitter becomes voltage through the rms slope there, the square root of E[a²] times the sum of p'(t + k UI)², with E[a²] taken over the four compressed levels.
- Sigma is the noise and the jitter's voltage in quadrature. The margin is half the eye less the offset and the supply noise, and the rate is Q(margin / sigma), or 0.5 for a closed eye.

Each eye keeps the highest rate over the window, and ber_log10 is the worst of the three eyes. An eye and a slope are always taken at the same instant. The earlier estimate took the eye at the window's edge with the slope at its centre, so a window whose edge lay on a steep part of the pulse was charged with the slope of a flat centre. Tests hold the method to hand-worked answers: a pulse that is flat at the centre and steep at the window's edges, and a pulse whose steeper edge decides although its eye there is larger, each also reversed in time.

Each eye's rate is per symbol next to the eye. With Gray coding such an error flips one bit of two, so the rate per bit can be up to a factor of 2 lower, which we keep as margin.

| Figure | Meaning |
|---|---|
| ber_lower_log10, ber_middle_log10, ber_upper_log10 | estimate for each eye, log10 |
| ber_log10 | the worst of the three, log10 (row ber_slow) |

At both corners the worst instant is the window's early edge. There the eye falls by 15 to 20 mV/ps towards earlier instants, and the pulse is steepest (an rms slope of 7.1 mV/ps at typical and 5.1 mV/ps at slow). The estimate therefore still moves by 5 to 11 decades when the instant moves by 0.25 ps. It is far below 1e-12 at both corners, and its exact decade there means little. A sigma of 3 to 4 mV puts the margin 17 to 20 sigma out, where a change of 10% in sigma moves the rate by about 10 decades.

## Bathtub

The model stage writes its pulse response at the slicer inputs (the 0.25 ps grid from time zero), its sampling instant and the CTLE compression to pulse.json in its run folder. The bathtub moves the instant in 0.5 ps steps over ±31.5 ps and makes the same estimate at every phase, with the whole jitter window around it. At phase zero it gives the run's ber_*_log10. It is drawn with:

```
python3 -m model.plots build/sim-model-slow/spec/model/slow doc --corner slow --plots bathtub
```

doc/bathtub_slow.png comes from the model, fitted to the schematic, in the model stage run at slow listed under Results. It reads ber_log10 = -89.2 at the model's instant, and the worst eye stays below 1e-12 from 3.5 ps early to 20.0 ps late. The curve is steep on the early side, where the first post-cursor still falls fast, and flatter on the late side, where the pulse rounds off towards its peak. The steps along its floor come from the simulator's time points, which lie about 2 ps apart, so the slope is constant between them.

## Results

The figures come from the model, fitted to the schematic. Each run is `signoff sim signoff/pam4rx.toml model --corner CORNER -j 1` at commit de7c6bb with PAM4RX_WORKERS=3. For comparison, the third column is the model stage of a run of bench lane on commit d97611b at typical (the pulse fitted to the lane's PRBS-7 with zero after the pattern), and the last one the CI run of acf2372 at slow as the README gives it.

| Figure | typical | slow | typical, d97611b | slow, acf2372 |
|---|---|---|---|---|
| h0 | 299.9 mV | 304.9 mV | 299.9 mV | |
| CTLE compression | 0.9953 | 0.9931 | 0.9953 | |
| sampling instant | 328.00 ps | 337.25 ps | | |
| main cursor | 323.6 mV | 341.7 mV | 321.5 mV | |
| ISI sum | 26.9 mV | 39.8 mV | 38.9 mV | |
| eye_worst_mv | 160.7 mV | 146.3 mV | 135.4 mV | |
| eye_window_mv | 145.7 mV | 134.6 mV | | |
| eye_model_mv | 172.5 mV | 165.6 mV | 160.8 mV | 148 mV |
| BER, lower, middle and upper eye, log10 | -64.3, -65.7, -64.3 | -89.2, -92.6, -89.2 | -40.4, -41.7, -40.4 | |
| ber_log10 | -64.3 | -89.2 | -40.4 | -63.3 |
| train_word_clocks | 7,082 | 7,082 | 7,082 | 7,082 |
| codes, low, mid and high, I phase | -46, 0, +45 | -47, -1, +46 | -46, 0, +46 | -48, 0, +47 |
| centring flag | raised | raised | raised | raised |

The ISI sum at typical falls by 12 mV and both eyes rise, as the held level predicts. At slow the ISI sum is 39.8 mV, most of it in the second post-cursor (-22.0 mV, against -11.8 mV at typical). The Q phase took the same codes as the I phase in both runs.

The logic bench's cases (tests/cases/logic_typical.json and logic_slow.json) are the model.json of these two runs. On them `python3 -m model.logic_bench` passed all nine cases (failures = 0, cases = 9, 348 CPU seconds).

## Run time

| Model stage, 3 workers | typical | slow |
|---|---|---|
| wall time (s) | 463 | 641 |
| CPU time, training included (s) | 929 | 1321 |
| fit runs, wall time each (s) | 194 to 206 | 320 to 335 |
| steps and clock deck, wall time each (s) | 119 to 128 | 174 to 191 |
| training in Icarus after the last deck (s) | 63 | 41 |

Other simulations ran on the machine throughout (a load average of about 10.5 on 8 cores), so every run took longer than alone. With 3 workers the stage's wall time is about a third of its deck time plus the training. With a worker for each deck, as CI runs it on 8 cores, the longest deck sets it, a fit run of about 200 s under that load, plus the training, about 4.5 minutes in all. That figure is an estimate from the runs above, since no run with 8 workers was made. The CPU time is above the 708 s of the stage that ran one deck after another in the run of d97611b at typical, because the three fit runs simulate 12.3 ns against the 10.35 ns of the one PRBS-7 run, and the machine was loaded.

## Limits of the estimate

A rate from the model is an estimate, not a measurement. It holds only as far as the budget above and the fitted pulse do, and the lane run compares far too few symbols to confirm a low rate.

- The model is linear and compresses both outer levels alike, so the lower and upper eyes always read the same.
- The offset is taken at its full size on both edges of every eye, which is pessimistic for a trimmed slicer.
- The rms slope includes the main cursor's own slope. At a well-chosen sampling instant that term is small.
