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

Every figure names the run that made it and says whether it comes from the model, the schematic or the extracted front end. The front end is drawn (layout/frontend.py, doc/frontend.md), and every bench of pam4rx.toml simulates its extracted netlist (capacitance only), with every other block as its schematic. The figures below come from the CI run of commit edc7d52 on this machine (`signoff run` on signoff/pam4rx.toml and signoff/frontend.toml, every bench at every corner, a clean clone with an empty HOME). signoff labels pam4rx.toml's rows "on the schematic", since the T-coil model, the bias cell and the slicers in the same decks are schematics. The return loss of frontend.toml, whose only listed cell is the drawn front end, is "met" on its extraction with the same figures.

| Figure | typical | slow | fast | cold | Limit | Source |
|---|---|---|---|---|---|---|
| Gray PRBS-7 bit errors, 4 GHz and 2 GHz compares | 0 | 0 | 0 | 0 | 0 | lane, extracted front end |
| Bit errors at 250 MHz on the branch (24 bits) | 0 | 0 | 0 | 0 | 0 | lane, extracted front end |
| Symbols compared on the eight 4 GHz streams, over both parts | 256 | 256 | 256 | 256 | at least 254 | lane, extracted front end |
| Smallest eye at the slicer inputs, at the slicer's sampling instant | 102.0 mV | 110.7 mV | 106.6 mV | 95.9 mV | 50 mV at slow | lane, extracted front end |
| Model's smallest eye at the lane's sampling instants | 107.8 mV | 124.1 mV | 109.3 mV | 109.8 mV |  | model |
| Model against lane, smallest eye | 6.1% | 11.9% | 2.5% | 14.2% | 20% | model and lane |
| Worst eye-by-eye difference | 9.2% | 14.4% | 3.9% | 18.0% |  | model and lane |
| Phase error, lane's instant less the model's | -0.14 ps | +0.07 ps | -0.23 ps | +0.03 ps |  | model and lane |
| Model's instant, from its largest vertical eye | +12.3 ps | +7.4 ps | +15.6 ps | +9.5 ps |  | model |
| Model's opening at 1e-12, from its instant | -13.0 / +12.9 ps | -8.8 / +8.8 ps | -16.0 / +16.0 ps | -9.8 / +9.8 ps |  | model |
| Timing margin of the lane's instant, early / late | 12.9 / 13.0 ps | 8.8 / 8.7 ps | 15.8 / 16.2 ps | 9.8 / 9.7 ps | at least 6.25 ps (row timing_margin) | model and lane |
| Front end noise at the slicer inputs, to 100 GHz | 0.59 mV | 0.59 mV | 0.59 mV | 0.54 mV |  | extracted front end, .noise |
| Training on the link model by the RTL, to done, word clocks | 8,894 | 8,894 | 8,826 | 8,894 | 20,000 | model, RTL in Icarus |
| Low, mid and high codes found (I phase) | -54, 0, +53 | -53, -1, +51 | -52, 0, +52 | -60, -2, +57 |  | model, RTL in Icarus |
| BER estimate, worst eye, log10 | -170.1 | -146.9 | -227.8 | -109.7 | -12 at slow (stretch) | model |
| Rail bounce, vcc on die | 6.2 mVpp | 5.1 mVpp | 5.6 mVpp | 5.5 mVpp | 25 mVpp | lane, extracted front end |
| Energy a bit, block by block | 6.37 pJ | 5.34 pJ | 7.59 pJ | 5.24 pJ | 7.5 pJ at typical | lane, extracted front end |
| Demultiplexer margin at 2 GHz, I / Q set | 101 / 101 ps | 114 / 114 ps | 91 / 91 ps | 107 / 107 ps | at least 90 ps (design target) | lane, extracted front end |
| deser8 first flip-flop, I / Q set, form 0 | 193 / 193 ps | 161 / 197 ps | 228 / 184 ps | 166 / 202 ps | at least 100 ps (row deser_margin) | lane, extracted front end |
| Word divider's release to its nearest clock edge | 117 ps | 146 ps | 190 ps | 226 ps |  | lane, extracted front end |
| Word-map form, worst of 8 release phases | 0 | 0 | 0 | 0 | 0 (row release_form) | schematic, release |
| First divider's release after the 2 GHz dividers', least | 489 ps | 670 ps | 359 ps | 677 ps | at least 200 ps (row release_delay) | schematic, release |
| Largest thermal rise, and largest split of a pair | 16.3 K, 4.2 K | 13.9 K, 3.4 K | 18.7 K, 4.9 K | 15.2 K, 4.0 K |  | start run, extracted front end |
| Least tail Vce of the slicer and the first divider on the slicer clock | 515 / 534 mV | 523 / 527 mV | 571 / 602 mV | 296 / 322 mV |  | schematic, model stage |
| Latch offset after trim, worst of 16 mismatch samples | 2.0 mV | 2.5 mV | 2.0 mV | 1.5 mV | at most 6 mV | schematic, latch |
| DAC range from code 0, smaller sign, least of 16 samples | 274 mV | 280 mV | 271 mV | 267 mV | at least 252 mV | schematic, latch |
| DAC step over 16 samples | 4.37 to 4.87 mV | 4.46 to 5.05 mV | 4.30 to 4.74 mV | 4.25 to 4.70 mV |  | schematic, latch |
| Offset before trim, 1 sigma over 16 samples | 7.5 mV | 12.4 mV | 5.5 mV | 6.2 mV |  | schematic, latch |
| Front end offset in trim less that in operation, 1 sigma | 7.18 mV (200 samples) | 6.78 mV | 4.59 mV | 5.50 mV | 8.75 mV at typical (row trim_difference_sigma) | extracted front end, trim |
| Front end offset in trim less that in operation, largest of 16 samples | 10.2 mV | 12.7 mV | 8.5 mV | 10.1 mV | 35 mV (row trim_difference) | extracted front end, trim |
| Return loss at the pad, 0.1 to 8 GHz, with the T-coils | -25.7 dB | -19.2 dB | -26.3 dB | -20.3 dB | -15 dB (stretch -20 dB) | extracted front end, frontend |
| Return loss with no T-coil | -9.4 dB | -8.7 dB | -9.9 dB | -8.9 dB | for comparison | extracted front end, frontend |
| C_L at the centre tap | 254.8 fF | 262.8 fF | 249.5 fF | 258.1 fF | the T-coil is sized for 255 fF | extracted front end, frontend |
| CTLE peaking at 8 GHz over DC, and DC gain | 8.16 dB, -2.29 dB | 7.95 dB, -2.52 dB | 7.70 dB, -2.15 dB | 8.61 dB, -2.25 dB | at least 6 dB and -3 dB, at slow | extracted front end, frontend |

The lane samples at the centre of the model's timing opening at 1e-12, where a bang-bang detector on the data edges would settle, 7.4 to 15.6 ps after the instant of the largest vertical eye (doc/model.md, doc/failures/model-instant-on-steep-side.md). Its own instant keeps at least 8.7 ps of timing margin on either side at every corner. The estimate uses the front end's noise from a .noise run at each corner, an assumed 1 mV rms of slicer noise and 7.5 mV of offset (the latch bench's worst trimmed offset and 5 mV for the trained threshold's place), and at the centred instant it lies far below 1e-12 at every corner. The outer eyes' far error edges lie beyond the DAC's reach at every corner and their centres within it (doc/model.md), so training raises the centring flag as a warning at every corner and places each outer threshold from its inner edge and the middle eye's height. The fast corner's energy (7.59 pJ) lies above 7.5 pJ, which the specification states at typical only.

The front end trims each slicer on a copy of the CTLE pair that sits on the main pair's emitters, tails and loads, with both its bases on one node that is lifted 0.5 to 0.7 V above cm in trim (doc/frontend.md). Trim therefore sees the tails, the degeneration, the loads and the slicer as operation does, and a trim code stands for 0 V at the CTLE input within the two pairs' own mismatch. The trim bench (benches/trim.sp) reads the slicer input offset of the extracted front end in trim less that in operation, with the kit's mismatch in 200 fixed-seed samples at typical and 16 at each other corner. In the same CI run its spread was 7.18 mV at 1 sigma at typical, and no sample of row trim_difference lay beyond 12.7 mV. Over all 200 samples at typical it ran from -17.8 to +20.5 mV (`signoff sim` of the trim bench on 16d4d92, the same front end). The logic bench trains with 35 mV either way at every slicer input in trim, and rows trim_difference and trim_difference_sigma hold the samples to that figure and a quarter of it. The trim pair adds capacitance at the emitters, which raises the peaking at 8 GHz by about 0.2 dB. A transmitter that sends during trim puts edge spikes of about 20 mV on the slicer inputs through the main pair's base-emitter capacitance (frontend_transient, doc/frontend.md). They average out, but no trim search has been simulated with the transmitter sending.

The logic bench passed its twenty-one cases (row logic_failures), and the routed logic kept 0.588 ns of setup and 0.210 ns of hold slack at slow and 0.480 and 0.084 ns at fast, with no violation after detailed routing (rows setup_slack, hold_slack and route_violations), in the same CI run.

### Schematic and extracted front end

| Figure | typical | slow | fast | cold |
|---|---|---|---|---|
| Return loss with the T-coils, schematic / extracted | -29.6 / -25.7 dB | -21.6 / -19.2 dB | -26.2 / -26.3 dB | -22.8 / -20.3 dB |
| Return loss with no T-coil, schematic / extracted | -10.1 / -9.4 dB | -9.4 / -8.7 dB | -10.4 / -9.9 dB | -9.6 / -8.9 dB |
| C_L at the centre tap, schematic / extracted | 248.9 / 254.8 fF | 257.2 / 262.8 fF | 243.1 / 249.5 fF | 252.9 / 258.1 fF |
| CTLE peaking at 8 GHz, schematic / extracted | 7.66 / 8.16 dB | 7.59 / 7.95 dB | 7.05 / 7.70 dB | 8.20 / 8.61 dB |
| CTLE DC gain, schematic / extracted | -2.29 / -2.29 dB | -2.54 / -2.52 dB | -2.15 / -2.15 dB | -2.26 / -2.25 dB |
| Smallest eye in the lane, schematic / extracted | 124.2 / 102.0 mV | 128.8 / 110.7 mV | 127.6 / 106.6 mV | 117.9 / 95.9 mV |
| model_agreement, schematic / extracted | 1.3 / 6.1% | 3.4 / 11.9% | 1.0 / 2.5% | 2.6 / 14.2% |
| Timing margin early, schematic / extracted | 14.7 / 12.9 ps | 11.2 / 8.8 ps | 16.9 / 15.8 ps | 12.5 / 9.8 ps |
| Timing margin late, schematic / extracted | 15.1 / 13.0 ps | 11.0 / 8.7 ps | 17.5 / 16.2 ps | 12.4 / 9.7 ps |

The schematic figures come from the CI run of c4c9297, whose front end carried estimated wire loads and the pads' 25 fF, trimmed on a dummy pair with tails of its own and had its T-coil sized for 250 fF. The extracted ones come from the CI run of edc7d52, with the trim pair on the CTLE emitters, the pads and the slicer-bank route estimated at the level above and the T-coil sized for the extracted 255 fF. Every lane row stays met. The drawn front end and the trim pair carry more capacitance on the emitters, switch nodes and outputs than the estimates did (doc/frontend.md), which raises the peaking by 0.4 to 0.7 dB and slows the CTLE's output. At typical the model stage's main cursor and ISI sum both grow, to 375 and 79 mV against 358 and 62 mV in a lane run of 0f4ecf7 (schematic, outside CI). The lane's smallest eye falls by 18 to 22 mV, and the model's agreement widens to 2.5 to 14.2% against the 20% allowed. The return loss with the T-coils falls by up to 3.9 dB. The extracted C_L rises a little with frequency where the schematic's fell, so the coil sized at 1 GHz leaves more of it uncancelled at 8 GHz, and at slow the row misses its -20 dB stretch by 0.8 dB while the binding -15 dB holds with 4.2 dB to spare.

doc/eye_typical.png and doc/eye_slow.png show both parts of the lane at the slicer inputs, and doc/bathtub_slow.png the model's estimate against the sampling phase at slow, all from the lane benches of the CI run of edc7d52 (extracted front end and model). doc/training_typical.png is the training of its typical model stage. doc/frontend_layout.png is the drawn front end, and doc/logic_layout.png the routed logic of the flow run of d0702f7.

The table of every row, as a signoff run prints it, is in its report (build/signoff/pam4rx/spec/table.md after a run).

The lane deck (benches/lane.sp, doc/lane.md) carries the bench transmitter's PRBS through the channel, both pads with their T-coils and every block of the data path in transistors, from a power-up ramp. A start run of the same deck, with the clock running and the PRBS sent, first gives each HBT its mean power over whole 2 GHz periods times its own thermal resistance, and the lane holds every thermal node there until the dividers start, so the compare runs at the temperatures of the chip in operation (doc/failures/lane-thermal-transient.md). It holds the CTLE's switched capacitor plates at 0 V over the same time, so the peaking has settled too. The compared window runs in two parts side by side, each a deck of its own with its own power-up and preamble, on one PRBS that runs on across them. Together they compare 256 symbols on the 4 GHz streams, 512 bits on the 2 GHz streams and three words of the branch carried through cml2cmos and deser8 to 250 MHz, all through the word map in doc/word_map.md. Every 2 GHz output drives a converter and its route. The latencies of the three compares are tied to each other through the pipeline in each part, so a wrong stream cannot pass the branch compare at another latency. The model is fitted to runs of Gray PRBS-9 with the transmitter's held level, out of sample, and is compared with the lane eye by eye at the lane's own sampling instant (doc/model.md, doc/lane.md). A short run proves no low error rate. A rate from the model is an estimate, per eye, with the budget that it assumes (the front end's noise at the slicer inputs from a .noise run at the corner, 1 mV rms of slicer noise, 0.5 ps rms and 5 ps peak to peak of jitter, 3 mV peak of supply noise and 7.5 mV of offset at the slicer input, the latch's worst trimmed offset of 2.5 mV measured by the latch bench in the CI run of 2692dc3 and 5 mV assumed for the trained threshold's distance from its eye centre, doc/model.md).

The training logic (rtl/, doc/logic.md) trims each slicer while the front end's trim pair carries the current, sets coarse thresholds by a quantile search, locks a PRBS-7 checker in one of four word-map forms and centres each threshold between its error edges. Where the far edge of an outer eye lies beyond the DAC, the outer slicer measures the middle eye's height in its own codes and sits half that height from the eye's inner edge. Reset is released through a synchroniser in each clock domain, and a retrain bit in CONTROL starts training again with the CTLE code and freeze kept. The logic bench (`python3 -m model.logic_bench`) closes its loop around the link model in Icarus under cocotb, in twenty-one cases: training at typical and slow and in every word-map form, and with 35 mV either way at every slicer input in trim, an offset beyond the trim range, freeze held past the coarse stage's slack, the CTLE code register, a pulse whose outer eyes reach beyond the DAC and one whose eyes all lie inside it, -30 mV on a high slicer and unequal DAC steps at slow (outer thresholds within 5 mV of their eye centres), a retrain in centring, a build for each stage with its time-out shortened, and the reset case. The reset case holds both clocks high in reset as div_cmos does, checks every output from 0 ns for unknown bits and its reset value, then at every clk250 edge over 2,000 word clocks, and reads every register address. Nine slips in tests/slips, each applied to a copy by tests/test_logic_slips.py, must each fail the cases listed for it. At every corner the model stage trains the same RTL on that corner's link model and prints the training time, and the lane runs on the codes that the logic found there. The clock phase comes from the model's sampling instant, the centre of its timing opening at 1e-12, with the measured clock path delay and the slicer's own sampling instant, as a bang-bang CDR on the data edges would set it. The CTLE code is 2, the reset value of its register. The logic is placed and routed by the stock OpenROAD flow at the slow and fast corners with a 5% derate (`make flow`, doc/logic.md, doc/logic_layout.png), with rx_word constrained by deser8's output delays measured at slow and fast. In the run of `flow/run` on d0702f7 the routed logic kept 0.480 ns of setup and 0.084 ns of hold slack, both at fast, with no violation left after detailed routing.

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
- `make layout` draws the front end into build/layout/frontend.gds, and `make layout-picture` redraws doc/frontend_layout.png from it. The script prints every DC path with the width or cut count drawn and needed, and fails without writing the GDS when one falls short of the kit's current density.
- `make latch-forced` runs the latch bench with forced offsets.
- `make flow` places and routes the training logic with the stock OpenROAD flow and times it at the slow and fast corners (doc/logic.md), and `make logic-picture` draws doc/logic_layout.png from its GDS. Everything it writes stays in build/flow.

CI (.ci/run) installs what it uses, builds the front end's layout, its extraction and the T-coil sized on it, and the channel, runs `make test` and then `signoff run` on each configuration in signoff/, the configurations side by side, each with its share of the cores. It fails if any of them fails, and prints each one's wall time.

The project needs these tools, which the machine provides: ngspice, KLayout (the front end's layout and signoff's DRC), Magic and Netgen (signoff's LVS and extraction), the IHP SG13G2 kit under $PDK_ROOT (which must be set, since model/spice.py and .ci/run stop with an error where it is not), Icarus Verilog (.ci/run installs Debian's package where it is missing), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform in $FLOW_HOME (/opt/orfs/flow where it is unset) for the logic's flow, and `signoff`, the project's sign-off command. cocotb comes from requirements.txt. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which holds every row not yet met and every part of the specification not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; tcoil.sp is generated by model/tcoil.py |
| layout/ | the front end's layout script (klayout.db with the kit's PCells), its DC sizing rule (density.py) and its picture |
| benches/ | plain ngspice decks: the front end's AC, transient and trim decks, the lane, its step, slicer and clock runs, the CMOS end; the package network, and the channel model generated by model/channel.py |
| rtl/ | the training logic in SystemVerilog, one module a file (doc/logic.md) |
| model/ | the T-coil sizing code, channel, bench sources, link model, measurements, the script of the model and lane benches, and the logic bench with its link model |
| tests/ | pytest, with tests/cases/ for inputs we wrote, tests/faults/ for the faults that signoff plants and tests/slips/ for the slips that the logic bench must catch |
| flow/ | the logic's OpenROAD flow: its settings, constraints, script and timing run |
| doc/ | notes per block, the word map, the design review table and design failures |
| signoff/ | the configurations of pam4rx and of the drawn front end, the locked limits and the pending list |

## Run time

The CI run of commit edc7d52 on this machine (8 cores, a clean clone, with an environment that held only PATH of /usr/local/bin, /usr/bin and /bin, PDK_ROOT, an empty HOME and CI) took 50 minutes (2982 s from its start to its last line) against CI's 120 and the 60 allowed with the drawn front end. The build, with the layout, its extraction and the T-coil sized on it, and pytest (442 tests passed in 124 s) took about 150 s. The two configurations then ran side by side, and both ended SIGNOFF PASS. pam4rx.toml's faults check failed each of the T-coil, slicer DAC sign and PRBS tap faults on its row, and frontend.toml's failed the termination length fault on lvs.

| Configuration, CI run of edc7d52 | cores (-j) | wall time |
|---|---|---|
| frontend.toml | 2 | 69 s (DRC 37 s, LVS 2 s, spec 61 s, faults 7 s) |
| pam4rx.toml | 6 | 2832 s (spec 2478 s, faults 353 s) |

signoff starts pam4rx.toml's benches in the order of the locked rows, so the logic's flow starts late, here 27 minutes in, as the first lane ended. On four threads it took 873 s (2612 CPU s) and ended about 7 minutes after the last lane, so it is the longest path. The trim bench's 248 runs of about 2 s each fill cores that the lanes leave free. A second CI run, of 77b57ac (the same circuits, with comments and notes changed), gave every figure the same and took 58 minutes (3506 s, pam4rx.toml 3375 s with spec 2880 s and faults 484 s) on the same machine with nothing else running. Its lanes took 13 to 24% more CPU time (1922 to 2448 s against 1547 to 2088 s) and its flow 1107 s, so the margin to the 60 minutes is small on a slow day. The CI run of 6cd0e67, with the flow on two threads, took about 63 minutes (pam4rx.toml 3614 s, spec 3208 s), with the same figures (doc/failures/ci-time.md). The CI run of 2692dc3, before the logic's repairs and the flow, took 40 minutes.

| Lane bench, CI run of edc7d52 | typical | slow | fast | cold |
|---|---|---|---|---|
| bench wall time (s) | 1677 | 1555 | 2074 | 1945 |
| model stage wall time, two decks at a time (s) | 230 | 254 | 238 | 223 |
| model stage CPU time, training included (s) | 327 | 363 | 345 | 309 |
| start run CPU time (s) | 285 | 258 | 392 | 325 |
| part 1 (19.0 ns), CPU / wall (s) | 911 / 1161 | 829 / 1042 | 1126 / 1431 | 1101 / 1396 |
| part 2 (16.5 ns), CPU / wall (s) | 791 / 1018 | 718 / 905 | 962 / 1197 | 930 / 1180 |
| CPU seconds a bit sent (608 bits over both parts) | 2.8 | 2.5 | 3.4 | 3.3 |

The lane bench is the longest of the transistor benches: the model stage, the start run and the longer part one after another, the two parts side by side. The lane deck powers up under uic and runs on Sparse, since its operating point did not converge in any method tried (doc/failures/lane-operating-point.md, doc/failures/ci-time.md). The model stage's budget of 6 minutes is met (at most 254 s).

| Other benches, CI run of edc7d52 | typical | slow | fast | cold |
|---|---|---|---|---|
| frontend, wall (s) | 18 | 46 | 11 | 12 |
| model, wall (s) | 275 | 316 | 261 | 214 |
| release, wall (s) | 58 | 78 | 62 | 68 |

The logic bench took 394 s and the flow 873 s of wall time, each run once, and the trim bench's runs spanned 195 s. The wall times of the frontend, model, release, logic and flow benches are taken from their run folders' times, so they include waiting for the machine. Every ngspice run uses one thread, and the flow four. Each bench's time-out is at least 1.8 times its wall time here (lane 110 minutes, model 40, flow 45, logic 20, the deck benches signoff's 30). The front end's transients have a deck of their own (benches/frontend_transient.sp, bench frontend_transient). No row reads it, so neither `signoff run` nor the T-coil fault runs it, and `make crossed` and `signoff sim` do.

The lane deck runs at a 4 ps step cap. We checked it against runs at 2 ps at typical and at fast (`signoff sim` of the lane on 1298609 with only the cap changed, schematic, outside CI). At typical the smallest eye read 167.8 against 171.2 mV and eye_error_pct 2.69 against 0.94%, at fast 170.7 against 172.3 mV and 1.47 against 0.32%, with bit errors 0, the same latencies and bounce, energy and deser_margin within a tenth of their margins at both corners (doc/failures/ci-time.md). The lane deck took 804 against 1119 CPU s at typical and 965 against 1379 at fast.