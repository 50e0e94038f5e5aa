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

Every figure names the run that made it and says whether it comes from the schematic or the model. Nothing is extracted yet. All figures below come from the signoff run in CI on a clean clone of commit acf2372 (`signoff run signoff/pam4rx.toml`, every bench at every corner). The lane ran on the codes that the RTL found on each corner's model, and the logic bench passed all nine of its cases (`failures = 0`, `cases = 9`).

| Figure | typical | slow | fast | cold | Limit | Source |
|---|---|---|---|---|---|---|
| Gray PRBS-7 bit errors, all three compares | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Symbols compared on the eight 4 GHz streams | 256 | 256 | 256 | 256 | at least 254 | schematic, lane |
| Bits compared on the sixteen 2 GHz streams | 512 | 512 | 512 | 512 |  | schematic, lane |
| Bits compared at 250 MHz on the branch | 24 | 24 | 24 | 24 | at least 24 | schematic, lane |
| Smallest eye at the slicer inputs, at the slicer's sampling instant | 144 mV | 140 mV | 173 mV | 125 mV | 50 mV at slow | schematic, lane |
| Largest smallest eye, and its offset from that instant | 164 mV, +2 ps | 150 mV, +3 ps | 175 mV, -1 ps | 140 mV, +6 ps |  | schematic, lane |
| Model's eye of the lane's PRBS-7 sequence | 161 mV | 148 mV | 164 mV | 152 mV |  | model |
| Model against lane, smallest eye | 11.9% | 6.2% | 5.3% | 21.4% | 20% | model and schematic |
| Training on the link model by the RTL, to done | 7,082 word clocks | 7,082 word clocks | 6,917 word clocks | 6,942 word clocks | 20,000 word clocks | model, RTL in Icarus |
| Low, mid and high codes found (I phase) | -46, 0, +46 | -48, 0, +47 | -45, 0, +44 | -49, -1, +49 |  | model, RTL in Icarus |
| BER estimate, worst eye, log10 | -40.4 | -63.3 | -53.0 | -47.0 | -12 at slow (stretch) | model |
| Rail bounce, vcc on die | 6.8 mVpp | 5.0 mVpp | 6.4 mVpp | 5.4 mVpp | 25 mVpp | schematic, lane |
| Energy a bit, block by block | 6.38 pJ | 5.35 pJ | 7.63 pJ | 5.26 pJ | 7.5 pJ at typical | schematic, lane |
| Demultiplexer margin at 4 GHz, I / Q set | 50 / 50 ps | 42 / 42 ps | 53 / 53 ps | 47 / 47 ps |  | schematic, lane |
| Demultiplexer margin at 2 GHz, I / Q set | 101 / 101 ps | 114 / 114 ps | 91 / 91 ps | 107 / 107 ps | at least 90 ps (design target) | schematic, lane |
| deser8 first flip-flop, I / Q set, form 0 | 196 / 191 ps | 122 / 201 ps | 224 / 186 ps | 169 / 200 ps |  | schematic, lane |
| deser8 first flip-flop, Q set in form 1 | 19 ps | 6 ps | 46 ps | 2 ps |  | schematic, lane (open, signoff/pending) |
| Worst collector-base forward bias, dividers, demultiplexers, XOR | 0.19 V | 0.19 V | 0.20 V | 0.19 V | 0.2 V (plan) | schematic, lane |
| The same, slicer (input pair at a full-scale step) | 0.27 V | 0.28 V | 0.24 V | 0.30 V | 0.2 V (plan) | schematic, lane |
| Least tail Vce of the slicer and the first divider on the slicer clock | 529 / 534 mV | 524 / 527 mV | 597 / 602 mV | 317 / 322 mV |  | schematic, model stage |
| Latch offset after trim, worst of 16 mismatch samples | 2.0 mV | 2.3 mV | 2.5 mV | 3.0 mV | at most 6 mV | schematic, latch |
| DAC range from code 0, smaller sign, least of 16 samples | 268 mV | 271 mV | 269 mV | 264 mV | at least 252 mV | schematic, latch |
| DAC step over 16 samples | 4.31 to 4.82 mV | 4.37 to 4.98 mV | 4.31 to 4.70 mV | 4.20 to 4.68 mV |  | schematic, latch |
| Offset before trim, 1 sigma over 16 samples | 8.6 mV | 16.0 mV | 6.2 mV | 7.3 mV |  | schematic, latch |
| Return loss at the pad, 0.1 to 8 GHz | -29.6 dB | -21.6 dB | -26.2 dB | -22.8 dB | -15 dB (stretch -20 dB) | schematic, frontend |
| Return loss with no T-coil | -10.1 dB | -9.4 dB | -10.4 dB | -9.6 dB | for comparison | schematic, frontend |
| C_L at the centre tap | 249 fF | 257 fF | 243 fF | 253 fF | 250 fF within 5% | schematic, frontend |
| CTLE peaking at 8 GHz over DC, and DC gain | 7.66 dB, -2.29 dB | 7.59 dB, -2.54 dB | 7.05 dB, -2.15 dB | 8.20 dB, -2.26 dB | at least 6 dB and -3 dB, at slow | schematic, frontend |

The model's agreement with the lane misses its 20% at cold. The lane starts every HBT at ambient under uic and their self-heating still settles through the compare, while the model is fitted to a front end at its steady temperature (doc/failures/lane-thermal-transient.md). The row stands in signoff/pending with its attempts. The fast corner's energy (7.63 pJ) lies above 7.5 pJ, which the specification states at typical only.

The table of every row, as a signoff run prints it, is in its report (build/signoff/pam4rx/spec/table.md after a run).

The lane deck (benches/lane.sp, doc/lane.md) carries the bench transmitter's PRBS through the channel, both pads with their T-coils and every block of the data path in transistors, from a power-up ramp. A start run of the same deck first finds each HBT's steady temperature, and the lane holds every thermal node there until the dividers start, so the compare runs at the temperatures of the chip in operation (doc/failures/lane-thermal-transient.md). Each run sends 280 symbols and compares a fixed window of 256 symbols on the 4 GHz streams, 512 bits on the 2 GHz streams and three words of the branch carried through cml2cmos and deser8 to 250 MHz, all through the word map in doc/word_map.md. The latencies of the three compares are tied to each other through the pipeline, so a wrong stream cannot pass the branch compare at another latency. The model is fitted to runs of Gray PRBS-9 with the transmitter's held level, out of sample, and is compared with the lane eye by eye at the lane's own sampling instant (doc/model.md, doc/lane.md). A short run proves no low error rate. A rate from the model is an estimate, per eye, with the budget that it assumes (1.5 mV rms of noise, 0.5 ps rms and 5 ps peak to peak of jitter, 3 mV peak of supply noise and 6 mV of offset at the slicer input, doc/model.md).

The training logic (rtl/, doc/logic.md) trims each slicer with the front end's inputs shorted, sets coarse thresholds by a quantile search, locks a PRBS-7 checker in one of four word-map forms and centres each threshold between its error edges. The logic bench (`python3 -m model.logic_bench`) closes its loop around the link model in Icarus under cocotb, in nine cases that include an offset beyond the trim range, the freeze bit, the CTLE code register and a reset test that fails on any unknown output. At every corner the model stage trains the same RTL on that corner's link model and prints the training time, and the lane runs on the codes that the logic found there. The clock phase comes from the model's sampling instant, the measured clock path delay and the slicer's own sampling instant, as a CDR would set it. The CTLE code is 2, the reset value of its register.

The threshold DAC steps about 4.7 mV a code and reaches 285 to 301 mV from code 0 at the four corners (nominal, model stage), against an outer level h0 of 291 to 314 mV. The far edge of the outer eyes therefore still lies beyond the DAC's reach at typical, slow and cold (doc/failures/logic-outer-eye-beyond-dac.md). There training takes the DAC end code as that edge and raises the centring flag as a warning. At fast the edge lies within reach and the flag stays low.

The slicer's latch bench (benches/latch.sp, doc/slicer.md) runs the trim search that the logic runs on one slicer with the kit's mismatch, 16 fixed-seed samples at each corner. Its search starts from the decision at code 0, and a sample whose threshold stays at the edge of its window gives no figures, so it fails its rows. `make latch-forced` runs it with forced offsets of +40 and -40 mV. Each stream set has a 2 GHz divider of its own (doc/clock.md), so both sets keep more than 90 ps of margin at 2 GHz at every corner. A reset delay cell releases the first divider at least 359 ps after the two 2 GHz dividers, so the word map takes form 0 at every release phase. The release deck (benches/release.sp) shows this at eight phases of the 8 GHz clock at every corner (row release_form), and row deser_margin holds the form-0 margin at deser8 to at least 100 ps. The crossed corners (slow process at -20 C, fast process hot at low supply, and transistors against passives) are recorded in doc/corners.md and are run by `make crossed`, outside CI.

Not simulated: ESD events, noise in transient (ngspice's devices are silent there), and clock recovery (there is no CDR in this release).

## Commands

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt) and then run:

- `make lane` runs the lane at the typical corner with signoff and writes the plots into doc/.
- `make test` runs the tests (pytest).
- `make logic` runs the logic bench (`python3 -m model.logic_bench`): the RTL trained on the link model in Icarus, case by case.

CI (.ci/run) installs what it uses, builds the generated views, runs `make test` and then `signoff run` on each configuration in signoff/. Longer sweeps are make targets (`make sweep` runs the lane at every corner).

The project needs these tools, which the machine provides: ngspice, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog (.ci/run installs Debian's package where it is missing), and `signoff`, the project's sign-off command. cocotb comes from requirements.txt. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which holds every row not yet met and every part of the specification not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; tcoil.sp is generated by model/tcoil.py |
| benches/ | plain ngspice decks: the front end, the lane, its step, slicer and clock runs, the CMOS end; the package network, and the channel model generated by model/channel.py |
| rtl/ | the training logic in SystemVerilog, one module a file (doc/logic.md) |
| model/ | the T-coil sizing code, channel, bench sources, link model, measurements, the script of the model and lane benches, and the logic bench with its link model |
| tests/ | pytest, with tests/cases/ for inputs we wrote and tests/faults/ for planted faults |
| doc/ | notes per block, the word map, the design review table and design failures |
| signoff/ | the configuration, the locked limits and the pending list |

## Run time

In the CI run of commit acf2372 on this machine (8 cores, a clean clone with an empty HOME), .ci/run took 115 minutes, of which `signoff run` took 6765 s. pytest passed 251 tests. signoff ended SIGNOFF OPEN: lock, rebuilt and faults passed (the T-coil, slicer DAC sign and PRBS tap faults each failed their row, 2022 s), and every row of spec that failed stands in signoff/pending (spec 4742 s). This is inside CI's 120 minutes with little to spare, and far over its 30-minute aim. Other simulations ran on the machine during the faults check, which ran its four model benches two at a time and took about ten minutes longer than in the run of 496435c.

| Lane bench, CI run of acf2372 | typical | slow | fast | cold |
|---|---|---|---|---|
| lane deck CPU time (s) | 2968 | 2810 | 3563 | 3387 |
| CPU seconds a bit sent (560 bits) | 5.3 | 5.0 | 6.4 | 6.0 |
| model stage CPU time, training included (s) | 741 | 984 | 672 | 767 |

Each lane bench (model stage and lane deck) took about 65 to 80 minutes of wall time against its 90-minute time-out. The latch bench's 64 samples took about 45 CPU seconds each. Every ngspice run uses one thread.

The 2 ps step cap was checked against one run of the same deck, codes and clock phase at a 1 ps cap (typical, the lane timing of commit 76f7148, 22 ns): bit errors 0 and 0, symbols and branch bits the same, the smallest eye 86.2 against 84.6 mV, the best eye 156.1 against 156.4 mV, bounce 7.85 against 7.88 mVpp, energy 6.0315 against 6.0315 pJ/bit, demultiplexer margins within 0.05 ps. Each moved by less than a tenth of its margin to its limit. The 1 ps run took about 32 CPU minutes against 23.
