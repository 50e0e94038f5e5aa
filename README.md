# pam4rx

pam4rx is a 16 GBd PAM4 receiver slice (32 Gb/s) on IHP SG13G2 for the host-facing electrical input of an optical module's retimer. A bridged T-coil at each pad hides the clamps and the CTLE input behind a 50 ohm termination. An HBT CTLE drives six CML slicers (three a phase at half rate), each with a 7-bit signed threshold DAC. A CML XOR per phase decodes the Gray code, and CML demultiplexers at 4 GHz and 2 GHz feed CML-to-CMOS converters and CMOS 1:8 deserialisers that deliver 128-bit words at 250 MHz. The HBT circuits run on 2.5 V and the CMOS on 1.2 V.

```
 TX 800 mVppd    channel        pad   T-coil         CTLE      slicers x3     XOR          CML 1:2     CML 1:2     CML>CMOS  CMOS 1:8
 20 ps, AC  ---> RLGC, 6 dB ---> A o--L1--X--L2--o B  --->  I: low mid high -> LSB, MSB -> 8 Gb/s>4 -> 4 Gb/s>2 -> x16 ----> x16 --> 128 b
                 at 8 GHz           |  CB  |     |          Q: low mid high    (a phase)    4 cells     8 cells                       @ 250 MHz
                                    Cpad clamps  Rterm
 8 GHz bench clock -> CML buffer -> slicers ; div2 -> 4 GHz (I, Q) -> demux 1 ; div2 -> 2 GHz -> demux 2 -> CML>CMOS -> div8 -> 250 / 125 MHz
```

## Results

Every figure names the run that made it and says whether it comes from the schematic or the model. Nothing is extracted yet. The figures below come from the CI run of commit 21be68c on this machine (`signoff run signoff/pam4rx.toml`, every bench at every corner, a clean clone with an empty HOME).

| Figure | typical | slow | fast | cold | Limit | Source |
|---|---|---|---|---|---|---|
| Gray PRBS-7 bit errors, 4 GHz and 2 GHz compares | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Bit errors at 250 MHz on the branch (24 bits) | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Symbols compared on the eight 4 GHz streams | 256 | 256 | 256 | 256 | at least 254 | schematic, lane |
| Smallest eye at the slicer inputs, at the slicer's sampling instant | 170.3 mV | 161.0 mV | 171.1 mV | 162.5 mV | 50 mV at slow | schematic, lane |
| Model's smallest eye at the lane's sampling instants | 172.8 mV | 165.3 mV | 172.4 mV | 169.2 mV |  | model |
| Model against lane, smallest eye | 1.5% | 2.7% | 0.8% | 4.2% | 20% | model and schematic |
| Worst eye-by-eye difference | 3.3% | 2.9% | 1.9% | 4.5% |  | model and schematic |
| Phase error, model's best instant less the lane's | -0.11 ps | +0.10 ps | -0.09 ps | +0.02 ps |  | model and schematic |
| Training on the link model by the RTL, to done, word clocks | 7,082 | 7,082 | 6,917 | 6,977 | 20,000 | model, RTL in Icarus |
| Low, mid and high codes found (I phase) | -46, 0, +45 | -47, -1, +46 | -44, 0, +44 | -49, -1, +48 |  | model, RTL in Icarus |
| BER estimate, worst eye, log10 | -64.3 | -89.2 | -48.6 | -56.6 | -12 at slow (stretch) | model |
| Rail bounce, vcc on die | 6.3 mVpp | 5.2 mVpp | 6.0 mVpp | 5.4 mVpp | 25 mVpp | schematic, lane |
| Energy a bit, block by block | 6.33 pJ | 5.30 pJ | 7.56 pJ | 5.22 pJ | 7.5 pJ at typical | schematic, lane |
| Demultiplexer margin at 2 GHz, I / Q set | 101 / 101 ps | 115 / 114 ps | 92 / 91 ps | 108 / 107 ps | at least 90 ps (design target) | schematic, lane |
| deser8 first flip-flop, I / Q set, form 0 | 201 / 190 ps | 163 / 196 ps | 226 / 185 ps | 158 / 199 ps | at least 100 ps (row deser_margin) | schematic, lane |
| Word-map form, worst of 8 release phases | 0 | 0 | 0 | 0 | 0 (row release_form) | schematic, release |
| First divider's release after the 2 GHz dividers', least | 489 ps | 670 ps | 359 ps | 677 ps | at least 200 ps (row release_delay) | schematic, release |
| Largest steady thermal rise, and nodes kept at their last mean | 19.8 K, 0 | 17.0 K, 0 | 22.4 K, 0 | 18.4 K, 4 |  | schematic, start run |
| Least tail Vce of the slicer and the first divider on the slicer clock | 529 / 534 mV | 524 / 527 mV | 597 / 602 mV | 317 / 322 mV |  | schematic, model stage |
| Latch offset after trim, worst of 16 mismatch samples | 2.0 mV | 2.5 mV | 2.0 mV | 1.5 mV | at most 6 mV | schematic, latch |
| DAC range from code 0, smaller sign, least of 16 samples | 274 mV | 280 mV | 271 mV | 267 mV | at least 252 mV | schematic, latch |
| DAC step over 16 samples | 4.37 to 4.87 mV | 4.46 to 5.05 mV | 4.30 to 4.74 mV | 4.25 to 4.70 mV |  | schematic, latch |
| Offset before trim, 1 sigma over 16 samples | 7.5 mV | 12.4 mV | 5.5 mV | 6.2 mV |  | schematic, latch |
| Return loss at the pad, 0.1 to 8 GHz | -29.6 dB | -21.6 dB | -26.2 dB | -22.8 dB | -15 dB (stretch -20 dB) | schematic, frontend |
| Return loss with no T-coil | -10.1 dB | -9.4 dB | -10.4 dB | -9.6 dB | for comparison | schematic, frontend |
| C_L at the centre tap | 249 fF | 257 fF | 243 fF | 253 fF | 250 fF within 5% | schematic, frontend |
| CTLE peaking at 8 GHz over DC, and DC gain | 7.66 dB, -2.29 dB | 7.59 dB, -2.54 dB | 7.06 dB, -2.15 dB | 8.20 dB, -2.26 dB | at least 6 dB and -3 dB, at slow | schematic, frontend |

The model is fitted out of sample with the transmitter's held level and compared eye by eye at the lane's own sampling instant. It agrees with the lane within 4.2% at every corner, where the CI run of 09d8957 had missed by 23.9% at slow and 48.7% at cold. The lane had started with the CTLE's switched capacitor plates lifted by its power-up, and its peaking was low until they bled down through the first half of the compare (doc/failures/lane-peaking-switch-start.md). The lane now holds them at 0 V until 4.5 ns, and its smallest eye rose by 25 to 49 mV at typical, slow and cold. The fast corner's energy (7.56 pJ) lies above 7.5 pJ, which the specification states at typical only.

The table of every row, as a signoff run prints it, is in its report (build/signoff/pam4rx/spec/table.md after a run).

The lane deck (benches/lane.sp, doc/lane.md) carries the bench transmitter's PRBS through the channel, both pads with their T-coils and every block of the data path in transistors, from a power-up ramp. A start run of the same deck, with the clock running and the PRBS sent, first gives each HBT its mean power over whole 2 GHz periods times its own thermal resistance, and the lane holds every thermal node there until the dividers start, so the compare runs at the temperatures of the chip in operation (doc/failures/lane-thermal-transient.md). It holds the CTLE's switched capacitor plates at 0 V over the same time, so the peaking has settled too. The compared window runs in two parts side by side, each a deck of its own with its own power-up and preamble, on one PRBS that runs on across them. Together they compare 256 symbols on the 4 GHz streams, 512 bits on the 2 GHz streams and three words of the branch carried through cml2cmos and deser8 to 250 MHz, all through the word map in doc/word_map.md. Every 2 GHz output drives a converter and its route. The latencies of the three compares are tied to each other through the pipeline in each part, so a wrong stream cannot pass the branch compare at another latency. The model is fitted to runs of Gray PRBS-9 with the transmitter's held level, out of sample, and is compared with the lane eye by eye at the lane's own sampling instant (doc/model.md, doc/lane.md). A short run proves no low error rate. A rate from the model is an estimate, per eye, with the budget that it assumes (the front end's noise at the slicer inputs from a .noise run at the corner, 1 mV rms of slicer noise, 0.5 ps rms and 5 ps peak to peak of jitter, 3 mV peak of supply noise and 6 mV of offset at the slicer input, doc/model.md).

The training logic (rtl/, doc/logic.md) trims each slicer with the front end's inputs shorted, sets coarse thresholds by a quantile search, locks a PRBS-7 checker in one of four word-map forms and centres each threshold between its error edges. The logic bench (`python3 -m model.logic_bench`) closes its loop around the link model in Icarus under cocotb, in nine cases that include an offset beyond the trim range, the freeze bit, the CTLE code register and a reset test. The reset test checks the outputs only after reset is released, for unknown bits at every clk250 edge over 2,000 word clocks, and it does not check them while reset is held. At every corner the model stage trains the same RTL on that corner's link model and prints the training time, and the lane runs on the codes that the logic found there. The clock phase comes from the model's sampling instant, the centre of its timing opening at 1e-12, with the measured clock path delay and the slicer's own sampling instant, as a bang-bang CDR on the data edges would set it. The CTLE code is 2, the reset value of its register.

The threshold DAC steps about 4.7 mV a code and reaches 285 to 301 mV from code 0 at the four corners (nominal, model stage), against an outer level h0 of 291 to 314 mV. The far edge of the outer eyes therefore still lies beyond the DAC's reach at typical, slow and cold (doc/failures/logic-outer-eye-beyond-dac.md). There training takes the DAC end code as that edge and raises the centring flag as a warning. At fast the edge lies within reach and the flag stays low.

The slicer's latch bench (benches/latch.sp, doc/slicer.md) runs the trim search that the logic runs on one slicer with the kit's mismatch, 16 fixed-seed samples at each corner. Its search starts from the decision at code 0, and a sample whose threshold stays at the edge of its window gives no figures, so it fails its rows. Each run starts the slicer's deciding pairs at one temperature, as in a slicer that is clocked without pause (doc/failures/latch-start-self-heating.md). `make latch-forced` runs it with forced offsets of +40 and -40 mV. Each stream set has a 2 GHz divider of its own (doc/clock.md), so both sets keep more than 90 ps of margin at 2 GHz at every corner. A reset delay cell releases the first divider at least 359 ps after the two 2 GHz dividers, so the word map takes form 0 at every release phase. The release deck (benches/release.sp) shows this at eight phases of the 8 GHz clock at every corner (row release_form), and row deser_margin holds the form-0 margin at deser8 to at least 100 ps. The crossed corners (slow process at -20 C, fast process hot at low supply, and transistors against passives) are recorded in doc/corners.md and are run by `make crossed`, outside CI.

Not simulated: ESD events, noise in transient (ngspice's devices are silent there), and clock recovery (there is no CDR in this release).

## Commands

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt) and then run:

- `make lane` runs the lane at the typical corner with signoff and writes the plots into doc/.
- `make test` runs the tests (pytest).

Further targets, which CI does not call:

- `make logic` runs the logic bench (`python3 -m model.logic_bench`), the RTL trained on the link model in Icarus, case by case.
- `make sweep` runs the lane at every corner.
- `make crossed` runs the crossed corners of corners/crossed.toml (doc/corners.md).
- `make latch-forced` runs the latch bench with forced offsets.

CI (.ci/run) installs what it uses, builds the generated views, runs `make test` and then `signoff run` on each configuration in signoff/, the configurations side by side, each with its share of the cores. It fails if any of them fails, and prints each one's wall time.

The project needs these tools, which the machine provides: ngspice, the IHP SG13G2 kit under $PDK_ROOT (which must be set, since model/spice.py and .ci/run stop with an error where it is not), Icarus Verilog (.ci/run installs Debian's package where it is missing), and `signoff`, the project's sign-off command. cocotb comes from requirements.txt. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which holds every row not yet met and every part of the specification not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; tcoil.sp is generated by model/tcoil.py |
| benches/ | plain ngspice decks: the front end's AC and transient decks, the lane, its step, slicer and clock runs, the CMOS end; the package network, and the channel model generated by model/channel.py |
| rtl/ | the training logic in SystemVerilog, one module a file (doc/logic.md) |
| model/ | the T-coil sizing code, channel, bench sources, link model, measurements, the script of the model and lane benches, and the logic bench with its link model |
| tests/ | pytest, with tests/cases/ for inputs we wrote and tests/faults/ for planted faults |
| doc/ | notes per block, the word map, the design review table and design failures |
| signoff/ | the configuration, the locked limits and the pending list |

## Run time

The CI run of commit 21be68c on this machine (8 cores, a clean clone, with an environment that held only PATH of /usr/local/bin, /usr/bin and /bin, PDK_ROOT, an empty HOME and CI) took 74 minutes (4419 s) against CI's 120. pytest passed 330 tests, and `signoff run` took 4319 s: spec 3857 s and faults 461 s (the T-coil, slicer DAC sign and PRBS tap faults each failed their row). It ended SIGNOFF OPEN, with only the rows of signoff/pending failed. The CI run of 09d8957 had taken 118 minutes. This is still over the 60 minutes that leave room for the layout and the flow on a machine 1.8 times slower, and stands in signoff/pending (ci-time, doc/failures/ci-time.md).

| Lane bench, CI run of 21be68c | typical | slow | fast | cold |
|---|---|---|---|---|
| bench wall time (s) | 3293 | 3189 | 3856 | 3622 |
| model stage wall time, decks side by side (s) | 427 | 467 | 425 | 432 |
| model stage CPU time, training included (s) | 695 | 716 | 714 | 647 |
| start run CPU time (s) | 519 | 506 | 561 | 545 |
| lane deck CPU time (s) | 2113 | 1981 | 2635 | 2404 |
| CPU seconds a bit sent (560 bits) | 3.8 | 3.5 | 4.7 | 4.3 |

The lane bench is the longest path: the model stage, the start run and the lane deck one after another. The lane deck took 38 to 39% less CPU time than in the CI run of 09d8957 (3269 to 4272 CPU s), from its 3 ps step cap and from less load beside it. The lane deck powers up under uic and runs on Sparse, since its operating point did not converge in any method tried (doc/failures/lane-operating-point.md, doc/failures/ci-time.md).

| Other benches, CI run of 21be68c | typical | slow | fast | cold |
|---|---|---|---|---|
| frontend, wall (s) | 82 | 151 | 53 | 62 |
| model, wall (s) | 365 | 367 | 342 | 326 |
| release, wall (s) | 181 | 177 | 131 | 158 |
| T-coil fault's frontend reruns, wall (s) | 41 | 68 | 25 | 28 |
| slicer DAC fault's model reruns, wall (s) | 241 | 268 | 191 | 188 |

The 64 latch samples took 51 to 285 s of wall time each (81 s on average), the logic bench 337 s and the PRBS tap fault's rerun of it 223 s. All of these shared the machine with the lane decks. The front end's transients have a deck of their own (benches/frontend_transient.sp, bench frontend_transient). No row reads it, so neither `signoff run` nor the T-coil fault runs it, and `make crossed` and `signoff sim` do. Every ngspice run uses one thread.

The lane deck runs at a 4 ps step cap. We checked it against runs at 2 ps at typical and at fast (`signoff sim` of the lane on 1298609 with only the cap changed, schematic, outside CI). At typical the smallest eye read 167.8 against 171.2 mV and eye_error_pct 2.69 against 0.94%, at fast 170.7 against 172.3 mV and 1.47 against 0.32%, with bit errors 0, the same latencies and bounce, energy and deser_margin within a tenth of their margins at both corners (doc/failures/ci-time.md). The lane deck took 804 against 1119 CPU s at typical and 965 against 1379 at fast.