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

Slow process at -20 C is the cold corner, which CI already runs. Its figures below are taken from the README, and for the CMOS end from doc/cmos.md.

The two crossings of transistors and passives need a supply and a temperature, and we chose the end that is hardest for the blocks and that no locked corner already covers.

- slow_transistors_fast_passives runs at the low supplies and 110 C. The low supplies leave the least headroom to the CML stacks and the least drive to the sg13_lv logic. At 110 C the CMOS end is slowest (slow against cold in doc/cmos.md), and the front end has its lowest CTLE peaking and DC gain and its worst return loss (slow against cold in the README). The cold end of slow transistors is close to the cold corner itself. The bias cell sets every tail current by V_RE over an rppd resistor and every swing is a ratio of like resistors, so the resistor corner moves currents but not levels, and the fast capacitors only help.
- fast_transistors_slow_passives runs at the high supplies and -20 C. This is where the gates are fastest against the RC of the wires, loads and CTLE capacitors, which is the case that this crossing adds: races in the CMOS end (load point and hold at the first flip-flop) and the CTLE's largest peaking. The hot, low-supply end of the wcs passives is the slow corner, which has the slow transistors as well.

corners/crossed.toml includes signoff/pam4rx.toml, so it shares the project's library, benches and locked corners, and adds the three crossings. `python3 -m model.spice` takes the crossing names as well, through the same file.

## State of the tree

Every crossing was run once, at commit 3e6ba4f with uncommitted changes in the working tree. The only cell among them was cells/clkbuf_cml.sp (`git status --short cells/` gave ` M cells/clkbuf_cml.sp`), whose slicer variant had its shared load resistor cut from 140 to 50 ohm to raise the slicer clock level. benches/clock.sp, model/bench.py and model/slicer_measure.py were also modified, for the headroom figures of the clock path that the model bench now prints. model/link.py had a new bathtub function, which the bench does not call, and model/spice.py the reading of the crossings. The runs were started in a copy of that working tree (build/work/crossed/tree, with build/crossed/tree.diff holding its diff), so the tree could not change during a run.

Of the three benches, only the clock path of the model bench uses clkbuf_cml. The locked corners' figures come from the CI run of commit 496435c (README) and, for the CMOS end, from commit 2b690f8 (doc/cmos.md). Neither has the new clock level.

## Results

Every figure is a schematic figure from ngspice with the crossing's kit models, except where the row says model. Nothing is extracted.

No bench failed, and every row that signoff holds against these benches was met at every crossing. That covers return_loss, ctle_peaking, ctle_dc_gain and train_clocks (binding) and return_loss_stretch and ber_slow (stretch). The CTLE rows and ber_slow bind at the slow corner only, so at the crossings they are printed for comparison. The lane rows (bit errors, slow-corner eye, rail bounce, energy, model agreement) were not run, because the lane bench is not among the benches run here. latch_offset and dac_range need the latch bench with mismatch samples, which is not built.

Two results have less margin than any locked corner:

- slow_transistors_fast_passives gives 6.13 dB of CTLE peaking, 0.13 dB above the 6 dB of ctle_peaking. fast_hot_low gives 6.68 dB. Both are below the lowest locked corner (6.99 dB at fast).
- fast_transistors_slow_passives gives 8.89 dB of peaking, a sum of residual ISI of 55.6 mV where the other crossings give 29 to 30 mV, and a BER estimate of 1e-18.7 for the worst eye where the locked corners give 1e-47.6 or lower. The stretch row ber_slow (1e-12) is still met.

### Front end

benches/frontend.sp through `signoff sim`.

| Figure | typical | slow | fast | cold | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives | Limit |
|---|---|---|---|---|---|---|---|---|
| Return loss at the pad, 0.1 to 8 GHz (dB) | -29.6 | -21.6 | -26.2 | -22.8 | -27.3 | -27.1 | -23.7 | -15 (stretch -20) |
| Return loss with no T-coil (dB) | -10.1 | -9.4 | -10.4 | -9.6 | -10.3 | -10.1 | -9.8 | for comparison |
| C_L at the centre tap (fF) | 249 | 257 | 243 | 253 | 248 | 255 | 246 | 250 within 5% |
| CTLE peaking at 8 GHz over DC (dB) | 7.59 | 7.51 | 6.99 | 8.12 | 6.68 | 6.13 | 8.89 | at least 6, at slow |
| CTLE DC gain (dB) | -2.29 | -2.54 | -2.15 | -2.26 | -2.41 | -2.67 | -2.04 | at least -3, at slow |

### Slicer, clock path and training

The model bench (python3 -m model.bench model through `signoff sim`) measures the front-end step, the slicer and the clock path, builds the link model and trains the RTL on it in Icarus. Training, codes and the BER estimate are model figures on the measured pulse response.

| Figure | typical | slow | fast | cold | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives | Limit |
|---|---|---|---|---|---|---|---|---|
| Model's eye of the lane's PRBS-7 sequence (mV, model) | 162 | 148 | 163 | 154 | 161 | 154 | 160 | |
| Training on the link model by the RTL, to done (word clocks, model) | 7,047 | 6,942 | 6,917 | 6,942 | 7,082 | 7,047 | 6,777 | 20,000 |
| Low, mid and high codes, I phase (model) | -47, -1, +47 | -49, -1, +49 | -46, +0, +46 | -51, +0, +51 | -45, +0, +45 | -44, +0, +44 | -51, -1, +50 | |
| Centring flag raised (model) | yes | yes | yes | yes | yes | no | yes | |
| BER estimate, worst eye, log10 (model) | -47.6 | -59.0 | -53.8 | -51.2 | -86.2 | -125.4 | -18.7 | -12 at slow (stretch) |
| Slicer DAC step and range from code 0, nominal (mV) | 4.25 / 267 | 4.34 / 274 | 4.16 / 261 | 4.11 / 258 | 4.27 / 268 | 4.32 / 272 | 4.16 / 261 | range at least 252 |

The Q phase codes were -45, -1, +45 (fast_hot_low), -44, -1, +44 (slow_transistors_fast_passives) and -51, -1, +51 (fast_transistors_slow_passives). At slow_transistors_fast_passives h0 (273 mV) is about the DAC's range (272 mV), training found both error edges of every threshold, and the centring flag stayed low. At the other two crossings it rose, as at the locked corners, because the far edge of each outer eye lies beyond the DAC.

The README gives no locked-corner figures for the rest of what the bench prints. At the crossings they are as follows.

| Figure | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives |
|---|---|---|---|
| h0, settled outer level at the slicer inputs (mV) | 282 | 273 | 323 |
| Main cursor (mV) | 294 | 284 | 360 |
| Sum of the other cursors (mV) | 30.3 | 29.4 | 55.6 |
| Worst eye by peak distortion (mV, model) | 134.0 | 129.4 | 128.0 |
| Clock path, bench clock to slicer clock (ps) | 14.5 | 19.1 | 16.1 |
| Slicer clock to output (ps) | 25.1 | 28.0 | 31.0 |
| Slicer bench, worst collector-base forward bias / least tail Vce (mV) | 229 / 442 | 231 / 393 | 243 / 459 |
| Clock path, slicer xs1 forward bias / tail Vce (mV) | 204 / 567 | 209 / 486 | 208 / 623 |
| Clock path, first divider xd4 forward bias / tail Vce (mV) | 358 / 570 | 355 / 494 | 356 / 625 |

The divider's worst device is the hold pair transistor xd4.xqb4 at every crossing. doc/clock.md gives 0.35 to 0.37 V for the divider latches at the locked corners, and signoff/pending carries it (latch-forward-bias). The crossings give the same figure.

### CMOS end

benches/cmos_end.sp through `python3 -m model.spice`, as doc/cmos.md describes. The locked corners' figures are those of doc/cmos.md.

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

Both clocks swing rail to rail at the farthest deser8 at every crossing, no edge is missing, and all 16 words match the bits sent. The least load margin after s0 has settled is still that of the fast corner (104 ps), and fast_transistors_slow_passives comes within 4 ps of it (108 ps).

## Commands

`make crossed` runs every bench at every crossing, one after another, and leaves a log of each in build/crossed/. For one run, from the project's root:

```
signoff sim corners/crossed.toml frontend --corner CORNER -j 1 --out build/crossed/frontend-CORNER
signoff sim corners/crossed.toml model --corner CORNER -j 1 --out build/crossed/model-CORNER
python3 -m model.spice benches/cmos_end.sp --corner CORNER --cells bias,cml2cmos,cml2cmos_clock,cml2cmos_receiver,clkbuf_cmos,deser8,div_cmos --dir build/work/crossed/cmos_end/CORNER
```

The figures above were made by exactly these commands, run in the copy of the tree described above with the output folders in the project's build/crossed/ and build/work/crossed/, at most two at a time. Each bench took the following wall time on this machine.

| Bench | fast_hot_low | slow_transistors_fast_passives | fast_transistors_slow_passives |
|---|---|---|---|
| frontend (min) | 3.7 | 2.5 | 1.9 |
| model (min) | 18.2 | 14.1 | 16.8 |
| cmos_end (min) | 16.5 | 16.4 | 15.5 |

## Open points

- The crossings were run once, on cells that are still changing (the slicer clock level, and the latch swings of div2_cml, demux_cml and xor_cml). They must be run again once those changes are committed.
- The lane bench was not run at any crossing, so bit errors, the slow-corner eye, rail bounce and model agreement are unknown there.
- No mismatch samples were run. The offset and range figures are nominal.
- The CTLE peaking at slow_transistors_fast_passives has 0.13 dB of margin to the figure that the specification states at the slow corner.
