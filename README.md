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

Every figure names the signoff run that made it and says whether it comes from the schematic or the model. Nothing is extracted yet.

| Figure | Value | Limit | Source |
|---|---|---|---|
| CTLE peaking at 8 GHz over DC, slow | 7.51 dB | at least 6 dB | schematic, signoff run of commit 2ffa72c |
| CTLE DC gain, slow | -2.54 dB | at least -3 dB | schematic, same run |
| Return loss at the pad, 0.1 to 8 GHz, worst corner (slow) | -21.6 dB | -15 dB (stretch -20 dB) | schematic, same run |
| Return loss with no T-coil, worst corner | -9.4 dB | for comparison | schematic, same run |
| C_L at the centre tap, four corners | 243 to 257 fF | 250 fF within 5% | schematic, same run |
| Slicer input in trim with PRBS applied | 0.06 to 0.18 mV | | schematic, same run |
| Slicer DAC step, four corners | 4.12 to 4.33 mV | at least 4.0 mV | schematic, nominal, same run |
| Slicer DAC range from code 0, four corners | 259 to 273 mV | at least 252 mV | schematic, nominal, same run |
| Worst-case eye by peak distortion, four corners | 155 to 178 mV | | model, same run |
| Eye of the lane's PRBS-7 sequence, four corners | 164 to 183 mV | 50 mV (lane, slow) | model, same run |
| BER estimate, slow | 1e-13.2 | 1e-12 (stretch) | model, same run |
| PRBS-7 bit errors, symbols compared, eye, bounce, energy | not measured | | the lane deck stops at once, see below |

The transistor lane has not yet run to its compare. In the signoff run of commit 2ffa72c every lane run stopped at its first line, because signoff's netlist keeps only the subcircuits that a listed cell uses and so drops cml2cmos_clock, the clock variant kept in cells/cml2cmos.sp. The clock converter must become a listed cell of its own. Every lane row stands in signoff/pending with that reason.

The table of every row, as the same run printed it, is in the signoff report (build/signoff/pam4rx/spec/table.md after a run).

The lane deck carries the bench transmitter's PRBS through the channel, both pads with their T-coils and every block of the data path in transistors, from a power-up ramp (doc/lane.md). Its compare reads all eight 4 GHz streams and all sixteen 2 GHz streams through the word map in doc/word_map.md, and one branch carried through cml2cmos and deser8 to 250 MHz. Each run prints the count of symbols compared. A short run proves no low error rate, and a rate from the model is an estimate with the noise and jitter that it assumes. The BER estimate still moves more between corners than the eyes do (1e-6.7 at the fast corner against 1e-13.2 at slow, with similar eyes), because its jitter term takes the pulse response's slope at every cursor; it is a first cut.

Until the training logic exists, the codes in the lane come from the model: the thresholds from the measured pulse response at the slicer inputs, the trims from the measured slicer offset, and the clock phase from the model's eye centre and the measured clock path delay, as a CDR would set it.

Not simulated: ESD events, noise in transient (ngspice's devices are silent there), and clock recovery (there is no CDR in this release).

## Commands

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt) and then run:

- `make lane` runs the lane at the typical corner with signoff and writes the plots into doc/.
- `make test` runs the tests (pytest).

CI (.ci/run) installs what it uses, builds the generated views, runs `make test` and then `signoff run` on each configuration in signoff/. Longer sweeps are make targets (`make sweep` runs the lane at every corner).

The project needs these tools, which the machine provides: ngspice, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which holds every row not yet met and every part of the specification not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; tcoil.sp is generated by model/tcoil.py |
| benches/ | the frontend deck, and the channel model generated by model/channel.py |
| model/ | the T-coil sizing code, channel, bench sources, link model, measurements and the lane bench |
| tests/ | pytest, with tests/cases/ for inputs we wrote and tests/faults/ for planted faults |
| doc/ | notes per block, the word map, the design review table and design failures |
| signoff/ | the configuration, the locked limits and the pending list |

## Run time

The CI run of commit 2ffa72c took about 13 minutes of wall time on 8 cores (signoff's spec check 630 s, the T-coil fault 96 s), because the lane stopped at once. The model bench takes about 10 minutes a corner. No lane has run to completion yet, so the CPU seconds per simulated bit are not measured on the whole lane. A development run of the lane without its CMOS end covered 4.5 ns (about 144 bits) in 290 CPU seconds, about 2 CPU seconds a bit, so a whole corner of 23.5 ns should take about 25 to 30 CPU minutes.
