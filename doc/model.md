# Link model BER estimate

The model bench (model/bench.py, with the functions in model/link.py) fits the pulse response at the slicer inputs, picks the sampling instant and estimates a bit error rate for each of the three PAM4 eyes. The estimate combines a deterministic closure of each eye with a Gaussian random part, both drawn from a fixed budget of noise, jitter and offset.

## Budget

| Term | Value | Acts as |
|---|---|---|
| noise, input-referred | 1.5 mV rms | random |
| random jitter | 0.5 ps rms | random, through the slope |
| deterministic jitter | 5 ps peak to peak | deterministic, through the pulse |
| residual offset | 6 mV | deterministic, on each edge |
| supply noise at the slicer input | 3 mV peak | deterministic, on each edge |

The supply term is an allowance, not a simulation. The lane's rail bounce on the die was at most 6.9 mVpp at any corner in the CI run of commit dd4dc6e, and the data path is differential, so we allow about half of that at the slicer inputs.

## Method

The deterministic part is peak distortion. For each eye we take the main cursor times the gap between the eye's two levels and subtract twice the sum of the ISI cursors' magnitudes, each times the largest level. The outer levels carry the CTLE compression measured at the corner. The deterministic jitter is applied as a window of ±2.5 ps around the sampling instant: the cursors and the eye heights are recomputed at 41 instants across it, and each eye keeps its smallest height. The margin of an eye is half that height less the residual offset and the supply noise.

The random part adds the noise and the random jitter in quadrature. The jitter becomes voltage through the slope of the slicer input at the sampling instant. That slope is the sum over k of a(n − k) p'(t_s + k UI), so over independent, equiprobable symbols its rms is the square root of E[a²] times the sum of p'(t_s + k UI)², with E[a²] taken over the four levels (±1 and ±1/3 of the outer level, the outer ones compressed). We use the rms because the random jitter is independent of the data. A worst-case sum of the slopes' magnitudes treats every cursor as aligned at once, and it lets a sharp pulse with the same eye read far worse than a smooth one.

Each eye's rate is Q(margin / sigma) for a sample on either edge. Each edge is weighted by the share of the eye's two neighbouring symbols that sit on it, a half each, so an eye whose margin is zero or less reads 0.5. The worst of the three eyes is the row's figure.

| Figure | Meaning |
|---|---|
| ber_lower_log10 | estimate for the eye between the two lower levels, log10 |
| ber_middle_log10 | estimate for the middle eye, log10 |
| ber_upper_log10 | estimate for the eye between the two upper levels, log10 |
| ber_log10 | the worst of the three, log10 |

## Bathtub

The model stage writes its pulse response at the slicer inputs (on the 0.25 ps grid from time zero), its sampling instant and the CTLE compression to pulse.json in its run folder. The bathtub moves the sampling instant in 0.5 ps steps over ±31.5 ps, which covers half a UI either side, and makes the estimate at every phase exactly as the model stage does at its own instant, with the jitter window, the rms slope and the budget above. At phase zero it gives the run's ber_*_log10. It is drawn with:

```
python3 -m model.plots build/signoff/pam4rx.sim.model/spec/model/slow doc --corner slow --plots bathtub
```

doc/bathtub_slow.png comes from the model, fitted to the schematic, in the model stage of the lane bench at slow in the CI run of commit acf2372 (`signoff run signoff/pam4rx.toml`, drawn from that run's pulse.json). It read ber_log10 = -63.3 at the model's instant, and the worst eye stays below 1e-12 from 3.0 ps early to 11.5 ps late.

The curve is not symmetric. The instant is placed for the largest peak-distortion eye, which lies where the first post-cursor crosses zero. Early of it the pulse still rises at about 5 mV/ps, so the random jitter adds about 2.5 mV rms and the worst eye stays below 1e-12 only to about 3 ps early. Late of it the pulse flattens toward its peak (1.2 mV/ps at 15 ps), and the worst eye stays below 1e-12 out to 20.5 ps late.

The spike 12 ps late is an artefact of the fitted pulse. Each unit interval of it is fitted as its own unknowns, with nothing that joins it to the next, so the pulse steps by up to about 4.5 mV where two intervals meet. At that phase every cursor falls next to such a step, and the numerical derivative reads an rms slope of 15 mV/ps instead of about 1.5 mV/ps. The plot's own reading of the open span (to 11.5 ps late) stops at the spike. The ragged floor below 1e-60 has a milder cause. The simulator's time points are mostly 2 ps apart and the response is linear between them, so the rms slope moves in steps of that length.

## Limits of the estimate

A rate from the model is an estimate, not a measurement. It holds only as far as the budget above and the fitted pulse do, and the lane run compares far too few symbols to confirm a low rate.

- The rate is per symbol next to the eye. With Gray coding such an error flips one bit of two, so the rate per bit can be up to a factor of 2 lower. We keep that as margin.
- The model is linear and compresses both outer levels alike, so the lower and upper eyes always read the same.
- The offset is taken at its full size on both edges of every eye, which is pessimistic for a trimmed slicer.
- The rms slope includes the main cursor's own slope. At a well-chosen sampling instant that term is small.
