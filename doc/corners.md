# Crossed corners

The four locked corners move process, supplies and temperature together. The specification allows each supply to sit anywhere within 5% and the junction anywhere from -20 to 110 C, and the kit's MOS, HBT and passive sections vary on their own. We therefore run the shortest bench of each block once at the crossings that the locked corners leave out. These runs are not part of CI and judge no release. They show where a block has less margin than at the locked corners.

## Crossings

| Corner | MOS | HBT | res, cap | vdd, vcmos (V) | Temperature (C) | Run by |
|---|---|---|---|---|---|---|
| typical | tt | typ | typ | 2.5, 1.2 | 27 | CI |
| slow | ss | wcs | wcs | 2.375, 1.14 | 110 | CI |
| fast | ff | bcs | bcs | 2.625, 1.26 | -20 | CI |
| cold | ss | wcs | wcs | 2.375, 1.14 | -20 | CI |
| fast_hot_low | ff | bcs | bcs | 2.375, 1.14 | 110 | `make crossed` |
| slow_transistors_fast_passives | ss | wcs | bcs | 2.375, 1.14 | 110 | `make crossed` |
| fast_transistors_slow_passives | ff | bcs | wcs | 2.625, 1.26 | -20 | `make crossed` |

Slow process at -20 C is the cold corner, which CI already runs.

The two crossings of transistors and passives need a supply and a temperature, and we chose the end that is hardest for the blocks and that no locked corner already covers.

- slow_transistors_fast_passives runs at the low supplies and 110 C. The low supplies leave the least headroom to the CML stacks and the least drive to the sg13_lv logic. At 110 C the CMOS end is slowest (slow against cold in doc/cmos.md), and the front end has its lowest CTLE peaking and DC gain and its worst return loss. The cold end of slow transistors is close to the cold corner itself. The bias cell sets every tail current by V_RE over an rppd resistor and every swing is a ratio of like resistors, so the resistor corner moves currents but not levels, and the fast capacitors only help.
- fast_transistors_slow_passives runs at the high supplies and -20 C. This is where the gates are fastest against the RC of the wires, loads and CTLE capacitors, which is the case that this crossing adds: races in the CMOS end (load point and hold at the first flip-flop) and the CTLE's largest peaking. The hot, low-supply end of the wcs passives is the slow corner, which has the slow transistors as well.

corners/crossed.toml includes signoff/pam4rx.toml, so it shares the project's library, benches and locked corners, and adds the three crossings. `python3 -m model.spice` takes the crossing names as well, through the same file.

## State of the tree

The front end, model and latch benches were rerun at commit acf2372, from a copy of the committed tree made with `git archive HEAD` (build/work/crossed2/tree), so nothing in the working tree could change under a run. Since the first pass (commit 3e6ba4f) these cells changed: clkbuf_cml (slicer clock level), div2_cml, demux_cml and xor_cml (latch swings) and slicer (DAC degeneration 564 to 620 ohm, step about 4.7 mV). The 2 GHz divider for each stream set is in the lane only.

None of the cells of benches/cmos_end.sp (bias, cml2cmos, cml2cmos_clock, cml2cmos_receiver, clkbuf_cmos, deser8, div_cmos) changed since 3e6ba4f (`git diff --stat 3e6ba4f HEAD -- cells/`), nor the deck itself, so the CMOS end was not rerun and its figures below are those of the first pass.

The locked corners' figures for the front end, model and latch benches come from the signoff run of CI on a clean clone of acf2372, read from its run folders once those benches had finished (copies in build/crossed2/locked-acf2372/). They are therefore on the same commit as the crossings.

The latch bench was run again at commit 358ee61, whose bench searches from a probe at code 0 and starts the floating DAC nodes from nodesets (doc/failures/latch-trim-search-direction.md, doc/failures/latch-dac-floating-start.md). No cell changed since acf2372. These runs were made in the working tree with only documents changed, three samples at a time, on a machine that other runs shared. The bench ran at typical and slow on the same commit. The fast and cold columns of the latch table are still those of the CI run of acf2372, with the earlier bench.

## Results

Every figure is a schematic figure from ngspice with the corner's kit models, except where the row says model. Nothing is extracted.

At acf2372 the latch bench failed at two crossings, both through faults of the bench. At fast_hot_low the operating point at code +63 did not converge in samples 1, 6, 11 and 13 (doc/failures/latch-dac-floating-start.md). At slow_transistors_fast_passives sample 10, with -32.7 mV before trim, was trimmed towards negative codes and read 7.0 mV at the edge of its window (doc/failures/latch-trim-search-direction.md).

At 358ee61 every sample of the three crossings gives figures, and sample 10 at slow_transistors_fast_passives trims to code 7 and 0.3 mV. dac_range is met in every sample. latch_offset is met at fast_hot_low and fast_transistors_slow_passives, and missed at slow_transistors_fast_passives by sample 2, which reads -8.8 and +8.3 mV at codes 1 and 2 and keeps code 2 (8.3 mV against 6 mV). That gap of 3.9 steps comes from the state in which the operating point leaves the master latch (doc/slicer.md, open points). Run alone from two other starts, the same sample gave 2.1 and 4.4 mV. With the thermal start of eab469c it reads 1.75 mV, and latch_offset is met at every crossing (latch table below).

`signoff sim` judged every row that these benches feed at the crossings as well, although the specification states most of them at the locked corners only. Apart from the latch bench, the rows were met at every crossing: return_loss, ctle_peaking, ctle_dc_gain and train_clocks (binding), and return_loss_stretch and ber_slow (stretch). dac_step has no limit.

Four results have less margin than any locked corner:

- At slow_transistors_fast_passives the CTLE peaking is 6.21 dB, 0.21 dB above the 6 dB of ctle_peaking, which the specification states at the slow corner. The least locked corner is fast with 7.05 dB.
- At fast_transistors_slow_passives the BER estimate for the worst eye is 1e-20.5, where the locked corners give 1e-40.4 (typical) or lower. The sum of residual ISI is 57.8 mV, as at cold (57.9 mV). The stretch row ber_slow (1e-12), which the specification states at the slow corner, is still met.
- The largest offset after trim at 358ee61 was 8.3 mV at slow_transistors_fast_passives (above), 4.0 mV at fast_hot_low and 3.0 mV at fast_transistors_slow_passives, against 4.0 mV at typical with the same bench and 6 mV in latch_offset. With the thermal start of eab469c it is at most 2.16 mV at the crossings and 2.0 mV at typical.
- The least DAC range in any sample is 262.5 mV at fast_hot_low, against 264.4 mV at cold (acf2372) and the 252 mV of dac_range.

### Front end

benches/frontend.sp through `signoff sim`. Neither the deck nor the tcoil and frontend cells changed between 3e6ba4f and acf2372. The deck carries the slicer as the CTLE's load, and the slicer's degeneration did change. At the locked corners the peaking rose by 0.06 to 0.08 dB against the README (CI run of 496435c), and return loss, C_L and DC gain did not move.

At acf2372 the deck held the transients as well. The return loss, C_L, peaking and DC gain now come from benches/frontend.sp alone, and the front-end current and the output common mode from benches/frontend_transient.sp (bench frontend_transient, doc/frontend.md).

| Figure | typical | slow | fast | cold | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives | Limit |
|---|---|---|---|---|---|---|---|---|
| Return loss at the pad, 0.1 to 8 GHz (dB) | -29.6 | -21.6 | -26.2 | -22.8 | -27.3 | -27.1 | -23.7 | -15 (stretch -20) |
| Return loss with no T-coil (dB) | -10.1 | -9.4 | -10.4 | -9.6 | -10.3 | -10.1 | -9.8 | for comparison |
| C_L at the centre tap (fF) | 249 | 257 | 243 | 253 | 248 | 255 | 246 | 250 within 5% |
| CTLE peaking at 8 GHz over DC (dB) | 7.66 | 7.59 | 7.05 | 8.20 | 6.74 | 6.21 | 8.96 | at least 6, at slow |
| CTLE DC gain (dB) | -2.29 | -2.54 | -2.15 | -2.26 | -2.41 | -2.67 | -2.04 | at least -3, at slow |
| Front-end current (mA) | 8.18 | 7.18 | 9.18 | 7.35 | 8.83 | 8.72 | 7.55 |  |
| CTLE output common mode (V) | 2.17 | 2.05 | 2.28 | 2.05 | 2.04 | 2.05 | 2.29 |  |

The CTLE peaking at slow_transistors_fast_passives is 6.21 dB, 0.21 dB above the 6 dB of ctle_peaking and the least of any corner or crossing (6.13 dB in the first pass). fast_hot_low gives 6.74 dB and fast_transistors_slow_passives 8.96 dB (6.68 and 8.89 dB in the first pass).

### Slicer, clock path and training

The model bench (python3 -m model.bench model through `signoff sim`) measures the front-end step, the slicer and the clock path, builds the link model and trains the RTL on it in Icarus. Training, codes and the BER estimate are model figures on the measured pulse response. The slicer's DAC step and range here are nominal, without mismatch.

| Figure | typical | slow | fast | cold | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives | Limit |
|---|---|---|---|---|---|---|---|---|
| Model's eye of the lane's PRBS-7 sequence (mV, model) | 161 | 148 | 164 | 152 | 160 | 154 | 159 |  |
| Training on the link model by the RTL, to done (word clocks, model) | 7,082 | 7,082 | 6,917 | 6,942 | 7,047 | 7,117 | 6,777 | 20,000 |
| Low, mid and high codes, I phase (model) | -46, +0, +46 | -48, +0, +47 | -45, +0, +44 | -49, -1, +49 | -42, +0, +42 | -40, +0, +39 | -49, -1, +49 |  |
| Low, mid and high codes, Q phase (model) | -46, +0, +46 | -48, -1, +47 | -45, +0, +44 | -49, -1, +49 | -42, +0, +42 | -40, +0, +40 | -50, -1, +49 |  |
| Centring flag raised (model) | yes | yes | no | yes | no | no | yes |  |
| BER estimate, worst eye, log10 (model) | -40.4 | -63.3 | -53.0 | -47.0 | -85.1 | -122.2 | -20.5 | -12 at slow (stretch) |
| h0, settled outer level at the slicer inputs (mV) | 300 | 305 | 291 | 314 | 282 | 273 | 323 |  |
| Main cursor (mV) | 321 | 343 | 304 | 355 | 295 | 284 | 362 |  |
| Sum of the other cursors (mV) | 38.9 | 53.4 | 33.5 | 57.9 | 31.9 | 29.6 | 57.8 |  |
| Worst eye by peak distortion (mV, model) | 135.4 | 120.0 | 134.9 | 119.7 | 131.7 | 129.1 | 124.9 |  |
| Slicer DAC step and range from code 0, nominal (mV) | 4.68 / 294 | 4.79 / 301 | 4.58 / 288 | 4.54 / 285 | 4.69 / 295.5 | 4.77 / 300 | 4.58 / 288 |  |
| Clock path, bench clock to slicer clock (ps) | 17.3 | 23.7 | 12.9 | 21.1 | 14.5 | 19.1 | 16.1 |  |
| Slicer clock to output (ps) | 29.5 | 35.6 | 23.9 | 33.8 | 25.3 | 28.3 | 31.0 |  |
| Slicer bench, worst collector-base forward bias / least tail Vce (mV) | 245 / 515 | 245 / 523 | 236 / 571 | 245 / 296 | 232 / 561 | 234 / 512 | 245 / 578 |  |
| Clock path, slicer xs1 forward bias / tail Vce (mV) | 212 / 529 | 208 / 524 | 212 / 597 | 212 / 317 | 203 / 567 | 207 / 486 | 207 / 623 |  |
| Clock path, first divider xd4 forward bias / tail Vce (mV) | 190 / 534 | 178 / 527 | 192 / 602 | 186 / 322 | 185 / 570 | 188 / 493 | 186 / 625 |  |

The centring flag stayed low at fast_hot_low and slow_transistors_fast_passives, where the nominal DAC range (295.5 and 300 mV) lies 13 to 27 mV above h0, and training found both error edges of every threshold. It rose at fast_transistors_slow_passives (h0 323 mV against 288 mV of range), as at typical, slow and cold. The nominal slicer figures at fast_transistors_slow_passives equal those of the fast corner, because the DAC is set by ratios of rppd resistors and its DC level does not see the capacitors.

The divider's hold pair transistor xd4.xqb4 now has 185 to 188 mV of forward bias at the crossings, where the first pass gave 355 to 358 mV, so the smaller latch swings hold at the crossings too. The least tail Vce of any crossing is 486 mV (slicer clock pair at slow_transistors_fast_passives), well above the 296 to 322 mV of the cold corner. The slicer's input pair reaches 232 to 245 mV of forward bias at the crossings, within the 236 to 245 mV of the locked corners (doc/slicer.md keeps this open against the 0.2 V rule).

### Latch with mismatch

benches/latch.sp through `signoff sim` with 16 fixed-seed mismatch samples (doc/slicer.md). Each sample runs the trim search on one slicer and reports the offset left after trim, the smaller of the two DAC ranges from code 0, the step, the untrimmed offset and the difference between the thresholds after a low and after a high kick.

The bench now starts each pair of the slicer's latches at one temperature (doc/failures/latch-start-self-heating.md). With that start, in the working tree of commit eab469c (only comments and documents differed), two samples at a time:

| Figure | typical | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives | Limit |
|---|---|---|---|---|---|
| Samples with figures, of 16 | 16 | 16 | 16 | 16 | 16 |
| Offset after trim, largest magnitude (mV) | 2.00 | 2.00 | 2.16 | 2.00 | at most 6 |
| DAC range from code 0, smaller sign, least (mV) | 274.4 | 274.4 | 277.6 | 270.6 | at least 252 |
| DAC step (mV) | 4.37 to 4.87 | 4.37 to 4.93 | 4.41 to 5.02 | 4.31 to 4.73 | stretch, no limit |
| Untrimmed offset (mV) | -15.0 to 12.0 | -22.7 to 18.5 | -27.7 to 21.2 | -12.0 to 9.0 | |
| Wall time a sample, mean (s) | 67 | 79 | 79 | 66 | |

The earlier start, in which the operating point left the master decided and its held side warmer: the fast and cold columns come from the CI run of acf2372 and the earlier search, every other column from 358ee61.

| Figure | typical | slow | fast (acf2372) | cold (acf2372) | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives | Limit |
|---|---|---|---|---|---|---|---|---|
| Samples with figures, of 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| Offset after trim, largest magnitude (mV) | 4.00 | 3.55 | 2.50 | 3.00 | 4.00 | 8.29 | 3.00 | at most 6 |
| DAC range from code 0, smaller sign, least (mV) | 269.4 | 271.1 | 269.4 | 264.4 | 262.5 | 264.2 | 268.1 | at least 252 |
| DAC range, greatest (mV) | 303.1 | 309.5 | 293.1 | 293.1 | 308.1 | 305.0 | 294.4 |  |
| DAC step (mV) | 4.30 to 4.82 | 4.37 to 4.98 | 4.31 to 4.70 | 4.20 to 4.68 | 4.26 to 4.92 | 4.29 to 4.93 | 4.28 to 4.72 | stretch, no limit |
| Untrimmed offset (mV) | -18.0 to 9.0 | -29.0 to 23.3 | -12.0 to 6.5 | -11.5 to 12.5 | -27.7 to 23.3 | -32.7 to 26.2 | -14.0 to 9.0 |  |
| Threshold after a low less after a high kick, at code 0 (mV) | -2.0 to -0.5 | -1.7 to 0.3 | -2.0 to 0.0 | -2.0 to -1.0 | -1.7 to 0.0 | -2.5 to 0.0 | -2.0 to 0.0 |  |
| Trim code | -2 to 4 | -5 to 6 |  |  | -5 to 6 | -5 to 7 | -2 to 3 |  |
| Runs a sample | 10 to 11 | 10 to 11 | 8 to 10 | 8 to 10 | 10 to 11 | 10 to 12 | 10 to 11 |  |
| CPU a sample (s) | 75 | 82 |  |  | 94 | 97 | 62 |  |

The CPU time is the user time of the whole `signoff sim` run divided by 16. The two codes of the final pair lie 0.9 to 2.3 steps apart at fast_hot_low, 0.9 to 3.9 at slow_transistors_fast_passives and 0.9 to 1.6 at fast_transistors_slow_passives.

### CMOS end

Not rerun, because none of its cells changed since 3e6ba4f. These are the figures of the first pass, made with benches/cmos_end.sp through `python3 -m model.spice` at commit 3e6ba4f with cells/clkbuf_cml.sp modified (which the deck does not use). The locked corners' figures are those of doc/cmos.md (commit 2b690f8).

| Figure | typical | slow | fast | cold | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives |
|---|---|---|---|---|---|---|---|
| clk2g at the farthest deser8, low and high level (V) | -0.02, 1.23 | -0.01, 1.14 | -0.02, 1.29 | -0.02, 1.17 | -0.02, 1.16 | -0.02, 1.16 | -0.02, 1.29 |
| clk2g duty cycle at the farthest deser8, at the tree input (%) | 50.7, 51.2 | 48.5, 49.6 | 51.0, 51.2 | 49.5, 50.4 | 50.2, 50.5 | 49.1, 49.8 | 51.0, 51.2 |
| clk2g period, shortest and longest (ps) | 500.0, 500.1 | 499.9, 500.1 | 500.0, 500.0 | 499.9, 500.1 | 500.0, 500.0 | 499.9, 500.1 | 500.0, 500.0 |
| clk2g tree delay, rise and fall (ps) | 193, 190 | 274, 269 | 138, 137 | 264, 259 | 174, 173 | 261, 257 | 145, 144 |
| clk250 at the farthest deser8, low and high level (V) | -0.02, 1.23 | -0.02, 1.16 | -0.02, 1.29 | -0.02, 1.17 | -0.01, 1.16 | -0.02, 1.17 | -0.02, 1.28 |
| clk250 duty cycle at the farthest deser8, at the tree input (%) | 49.9, 50.0 | 49.6, 49.9 | 50.0, 50.1 | 49.7, 50.0 | 50.0, 50.1 | 49.7, 49.9 | 50.0, 50.1 |
| clk250 tree delay, rise and fall (ps) | 202, 197 | 291, 280 | 145, 142 | 278, 268 | 184, 180 | 277, 268 | 152, 149 |
| cycles counted, clk2g and clk250 | 100, 12 | 100, 12 | 100, 12 | 100, 12 | 100, 12 | 100, 12 | 100, 12 |
| clock converter delay (ps) | 168 to 174 | 229 to 231 | 126 to 131 | 220 to 222 | 152 to 154 | 221 to 222 | 131 to 137 |
| data converter delay, 59 edges (ps) | 148 to 168 | 215 to 247 | 107 to 120 | 215 to 252 | 135 to 150 | 204 to 227 | 114 to 131 |
| d at the first flip-flop, last change to shift edge and shift edge to next change, least (ps) | 243, 231 | 239, 221 | 238, 247 | 215, 245 | 243, 238 | 230, 239 | 243, 235 |
| shift clock edge to s0 (ps) | 62 to 85 | 92 to 124 | 42 to 61 | 96 to 122 | 52 to 77 | 91 to 121 | 43 to 62 |
| load point after the shift clock edge (ps) | 235 to 237 | 346 to 349 | 164 to 166 | 337 to 340 | 207 to 209 | 330 to 333 | 171 to 172 |
| load margin after s0 has settled, before s0 next changes (ps) | 149, 325 | 222, 243 | 104, 375 | 215, 255 | 130, 343 | 209, 258 | 108, 370 |
| words compared, mismatches | 16, 0 | 16, 0 | 16, 0 | 16, 0 | 16, 0 | 16, 0 | 16, 0 |
| latency (bits), mismatches at the next best latency, with q0..q7 reversed | 6, 64, 45 | 6, 64, 45 | 6, 64, 45 | 6, 64, 45 | 6, 64, 45 | 6, 64, 45 | 6, 64, 45 |
| q7 sent to the word read at the falling edge of clk250 (ns) | 2.85 | 3.12 | 2.67 | 3.09 | 2.79 | 3.09 | 2.69 |
| clk2g tree current (uA) | 797 | 762 | 816 | 774 | 737 | 697 | 898 |
| clk250 tree current (uA) | 121 | 116 | 125 | 117 | 113 | 107 | 136 |
| clock converter current from vdd (uA) | 518 | 416 | 650 | 381 | 645 | 410 | 660 |
| data converter current from vdd (uA) | 475 | 328 | 745 | 200 | 586 | 323 | 749 |
| deser8 current (uA) | 279 | 262 | 296 | 262 | 270 | 254 | 306 |
| div_cmos current (uA) | 196 | 183 | 209 | 184 | 191 | 178 | 215 |

Both clocks swing rail to rail at the farthest deser8 at every crossing, no edge is missing, and all 16 words match the bits sent. The least load margin after s0 has settled is that of the fast corner (104 ps), and fast_transistors_slow_passives comes within 4 ps of it (108 ps).

### Reset release

benches/release.sp through `signoff sim`, one run at a time with `-j 1`, at commit 9b2d2cc with no cell changed against the commit. The crossings ran from corners/crossed.toml (build/crossed/release-CORNER) and the locked corners from signoff/pam4rx.toml (build/release-CORNER). Every figure is a schematic figure, worst over the eight release phases. The deck and its figures are described in doc/clock.md. At 1298609 the deck found no operating point at fast_hot_low, and 9b2d2cc starts it from nodesets on the rails and resets (doc/failures/release-operating-point.md).

| Figure | typical | slow | fast | cold | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives | Limit |
|---|---|---|---|---|---|---|---|---|
| Word-map form (release_form_max) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | at most 0 |
| Later 2 GHz divider free to first divider free, least (release_delay_min_ps) | 489 | 670 | 359 | 677 | 409 | 560 | 444 | at least 200 |
| I divider free to the first c4i rise, least (ps) | 510 | 697 | 375 | 694 | 427 | 579 | 466 |  |
| Q divider's first toggle to the first c4q rise, least (ps) | 532 | 727 | 396 | 724 | 455 | 612 | 480 |  |
| c2q ahead of c2i (ps) | 64.8 | 65.2 | 64.6 | 65.2 | 64.5 | 64.7 | 65.0 |  |
| c4i and c4q while the first divider is held, highest differential level (mV) | -289 | -301 | -278 | -285 | -285 | -302 | -275 |  |
| rst falling to the first c2i rise, longest (ps) | 898 | 1,225 | 673 | 1,162 | 795 | 1,076 | 770 |  |
| Wall time of the run (s) | 47 | 67 | 55 | 52 | 52 | 61 | 53 |  |

The release order holds at every crossing. The first divider leaves reset 409 ps or more after both 2 GHz dividers, c4i and c4q stay static low while it is held, and every phase gives form 0. The least delay of any crossing (fast_hot_low) lies between those of the typical and fast corners, and the fast corner keeps the least margin of all. The locked corners give the same figures as the CI run of 21be68c (489, 670, 359 and 677 ps) to the picosecond.

## Commands

`make crossed` runs every bench at every crossing, one after another, and leaves a log of each in build/crossed/. For one run, from the project's root:

```
signoff sim corners/crossed.toml frontend --corner CORNER -j 1 --out build/crossed/frontend-CORNER
signoff sim corners/crossed.toml frontend_transient --corner CORNER -j 1 --out build/crossed/frontend_transient-CORNER
signoff sim corners/crossed.toml model --corner CORNER -j 1 --out build/crossed/model-CORNER
signoff sim corners/crossed.toml release --corner CORNER -j 1 --out build/crossed/release-CORNER
signoff sim corners/crossed.toml latch --corner CORNER --samples 16 -j 1 --out build/crossed/latch-CORNER
python3 -m model.spice benches/cmos_end.sp --corner CORNER --cells bias,cml2cmos,cml2cmos_clock,cml2cmos_receiver,clkbuf_cmos,deser8,div_cmos --dir build/work/crossed/cmos_end/CORNER
```

The latch runs of 358ee61 used the latch command with `-j 3`. The rerun of acf2372 used the frontend, model and latch commands, with the frontend deck that still held the transients. It was started in build/work/crossed2/tree with the output folders in the project's build/crossed2/ (build/crossed2/BENCH-CORNER and its log), at most two at a time while a whole CI run was using the same machine.

Each bench took the following wall time on this machine. The model and latch benches at fast_transistors_slow_passives and the front end and latch at slow_transistors_fast_passives are timed from their start to the last write of their output.

| Bench | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives |
|---|---|---|---|
| frontend, both analyses (min) | 3.1 | 1.8 | 1.9 |
| model (min) | 15.1 | 15.4 | 11.4 |
| latch (min) | 17.3 | 19.4, stopped in sample 14 to free the machine for a CI run | 15.4 |
| latch at 358ee61, three samples at a time (min) | 11.6 | 9.7 | 6.2 |

## Open points

- The lane bench was not run at any crossing, so bit errors, the slow-corner eye, rail bounce and model agreement are unknown there.
- The CMOS end figures are those of the first pass, on unchanged cells.
- The latch bench reports no step between neighbouring codes, so the DAC's DNL at the trim point is not covered by any row. With the earlier start the two codes around the trim point lay up to 3.9 steps apart, which came from the start and not from the DAC.
- The BER estimate at fast_transistors_slow_passives (1e-20.5) is the lowest of every corner and crossing.

Summary: the release deck meets release_form and release_delay at every crossing (at least 409 ps). With the thermal start of eab469c the latch bench meets latch_offset (at most 2.16 mV) and dac_range (at least 270.6 mV) in every sample of the three crossings. At 358ee61, with the earlier start, it missed latch_offset in sample 2 at slow_transistors_fast_passives (8.3 mV). Every other bench run at the crossings of acf2372 met all its rows.
