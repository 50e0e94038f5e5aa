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

Every figure names the run that made it and says whether it comes from the schematic or the model. Nothing is extracted yet. All figures below come from the signoff run in CI on a clean clone of commit 496435c (`signoff run signoff/pam4rx.toml`, every bench at every corner). The lane ran on the codes that the RTL found on each corner's model, and the logic bench passed all nine of its cases (`failures = 0`, `cases = 9`).

| Figure | typical | slow | fast | cold | Limit | Source |
|---|---|---|---|---|---|---|
| Gray PRBS-7 bit errors, all three compares | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Symbols compared on the eight 4 GHz streams | 256 | 256 | 256 | 256 | at least 254 | schematic, lane |
| Bits compared on the sixteen 2 GHz streams | 512 | 512 | 512 | 512 |  | schematic, lane |
| Bits compared at 250 MHz on the branch | 24 | 24 | 24 | 24 | at least 24 | schematic, lane |
| Smallest eye at the slicer inputs, at the slicer's sampling instant | 148 mV | 137 mV | 171 mV | 124 mV | 50 mV at slow | schematic, lane |
| Largest smallest eye, and its offset from that instant | 164 mV, +2 ps | 150 mV, +4 ps | 176 mV, -1 ps | 142 mV, +6 ps |  | schematic, lane |
| Model's eye of the lane's PRBS-7 sequence | 162 mV | 148 mV | 163 mV | 154 mV |  | model |
| Model against lane, smallest eye | 9.4% | 7.8% | 4.7% | 24.1% | 20% | model and schematic |
| Training on the link model by the RTL, to done | 7,047 word clocks | 6,942 word clocks | 6,917 word clocks | 6,942 word clocks | 20,000 word clocks | model, RTL in Icarus |
| Low, mid and high codes found (I phase) | -47, -1, +47 | -49, -1, +49 | -46, +0, +46 | -51, +0, +51 |  | model, RTL in Icarus |
| BER estimate, worst eye, log10 | -47.6 | -59.0 | -53.8 | -51.2 | -12 at slow (stretch) | model |
| Rail bounce, vcc on die | 6.4 mVpp | 5.9 mVpp | 6.8 mVpp | 6.0 mVpp | 25 mVpp | schematic, lane |
| Energy a bit, block by block | 6.02 pJ | 5.06 pJ | 7.20 pJ | 4.98 pJ | 7.5 pJ at typical | schematic, lane |
| Demultiplexer margin at 4 GHz / 2 GHz | 43 / 64 ps | 35 / 44 ps | 48 / 79 ps | 39 / 53 ps |  | schematic, lane |
| Slicer DAC step and range from code 0, nominal | 4.25 / 267 mV | 4.34 / 274 mV | 4.16 / 261 mV | 4.11 / 258 mV | range at least 252 mV | schematic, model stage |
| Return loss at the pad, 0.1 to 8 GHz | -29.6 dB | -21.6 dB | -26.2 dB | -22.8 dB | -15 dB (stretch -20 dB) | schematic, frontend |
| Return loss with no T-coil | -10.1 dB | -9.4 dB | -10.4 dB | -9.6 dB | for comparison | schematic, frontend |
| C_L at the centre tap | 249 fF | 257 fF | 243 fF | 253 fF | 250 fF within 5% | schematic, frontend |
| CTLE peaking at 8 GHz over DC, and DC gain | 7.59 dB, -2.29 dB | 7.51 dB, -2.54 dB | 6.99 dB, -2.15 dB | 8.12 dB, -2.26 dB | at least 6 dB and -3 dB, at slow | schematic, frontend |

The table of every row, as a signoff run prints it, is in its report (build/signoff/pam4rx/spec/table.md after a run).

The lane deck (benches/lane.sp, doc/lane.md) carries the bench transmitter's PRBS through the channel, both pads with their T-coils and every block of the data path in transistors, from a power-up ramp. Each run sends 280 symbols and compares a fixed window of 256 symbols on the 4 GHz streams, 512 bits on the 2 GHz streams and three words of the branch carried through cml2cmos and deser8 to 250 MHz, all through the word map in doc/word_map.md. A short run proves no low error rate. A rate from the model is an estimate, per eye, with the budget that it assumes (1.5 mV rms of noise, 0.5 ps rms and 5 ps peak to peak of jitter, 3 mV peak of supply noise and 6 mV of offset at the slicer input, doc/model.md).

The training logic (rtl/, doc/logic.md) trims each slicer with the front end's inputs shorted, sets coarse thresholds by a quantile search, locks a PRBS-7 checker in one of four word-map forms and centres each threshold between its error edges. The logic bench (`python3 -m model.logic_bench`) closes its loop around the link model in Icarus under cocotb, in nine cases that include an offset beyond the trim range, the freeze bit, the CTLE code register and a reset test that fails on any unknown output. At every corner the model stage trains the same RTL on that corner's link model and prints the training time, and the lane runs on the codes that the logic found there. The clock phase comes from the model's sampling instant, the measured clock path delay and the slicer's own sampling instant, as a CDR would set it. The CTLE code is 2, the reset value of its register.

The far edge of each outer eye lies beyond the threshold DAC's reach at every corner, because h0 is about 300 mV where the DAC reaches about 265 mV (doc/failures/logic-outer-eye-beyond-dac.md). Training takes the DAC end code as that edge and raises the centring flag as a warning, so the outer thresholds sit about 18 mV below their eyes' centres at typical in the model (200 against 218 mV, 65 mV above the eye's lower edge).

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

In the CI run of commit 496435c on this machine (8 cores), .ci/run took 104 minutes, of which `signoff run` took 6179 s. pytest passed 235 tests. signoff ended SIGNOFF OPEN: lock, rebuilt and faults passed (the T-coil, slicer DAC sign and PRBS tap faults each failed their row, 1415 s), and every row of spec that failed stands in signoff/pending. This is inside CI's 120 minutes but far over its 30-minute aim. The lane benches took 66 (typical) to 79 (fast) minutes of wall time each, of which the model stage with its training run took 16 to 21, so the fast corner came within 11 minutes of its time-out. Identical slicer runs took about 1.8 times the CPU time recorded in doc/slicer.md, and the same lane deck that took 22.9 CPU minutes at typical in the CI run of dd4dc6e took about 42 here, so this machine ran much slower than on the day of that run. The time-outs of the lane and model benches were raised to 90 and 40 minutes for that reason. The logic bench took 5.5 minutes. Every ngspice run uses one thread.

The 2 ps step cap was checked against one run of the same deck, codes and clock phase at a 1 ps cap (typical, the lane timing of commit 76f7148, 22 ns): bit errors 0 and 0, symbols and branch bits the same, the smallest eye 86.2 against 84.6 mV, the best eye 156.1 against 156.4 mV, bounce 7.85 against 7.88 mVpp, energy 6.0315 against 6.0315 pJ/bit, demultiplexer margins within 0.05 ps. Each moved by less than a tenth of its margin to its limit. The 1 ps run took about 32 CPU minutes against 23.
