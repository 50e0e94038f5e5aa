# Lane bench

One script, model/bench.py, serves two command benches. As bench model it measures the blocks at the corner and builds the link model. As bench lane it then runs the whole transistor lane and compares the bits. The front end in every one of these decks is its extracted netlist (capacitance only), which signoff writes from the layout, and every other block is its schematic. Every run is a plain ngspice deck in benches/, which the script copies into a run folder of its own together with the corner's models, the cells, and the two files it writes: stimulus.sp (the transmitter's sources) and settings.sp (.param lines for the codes, the clock delay, the pad's common mode and the stop time). A designer can rerun any of them there with `ngspice DECK`.

| Deck | What it gives |
|---|---|
| benches/step.sp | a transmitter step to the inner and to the outer level through the channel, both pads with their T-coils, the front end and six slicers as load; the pulse response at the slicer inputs (from the inner step, scaled by three), h0, the CTLE compression and the pad's common mode |
| benches/slicer.sp | one slicer (model/slicer_measure.py): offset at code 0, DAC step and range, clock to output, sampling instant, worst collector-base forward bias |
| benches/clock.sp | the bench clock through the 8 GHz buffer onto the slicer clock line, with the six slicers, the running first divider with its buffers and the route as load; the delay to the slicer clock crossing |
| benches/lane.sp | the whole lane |

The rails of every deck come through the package network of benches/package.sp (six pins and bond wires on vcc, two on vdd, eight on vss) to the decap cell on die.

## Codes and clock phase

The lane runs on the codes that the training logic finds. After the block runs, the model stage trains the RTL of rtl/ in Icarus on that corner's link model (doc/logic.md): the cursors of the measured pulse response, the measured CTLE compression, the measured DAC step and every slicer at the measured slicer offset, with the model's noise and the deserialiser's latency. The six codes that the logic holds when it reaches done go into the lane's settings.sp, and the model bench prints them with the training time (train_word_clocks). The CTLE code is 2, the reset value of its register. The clock phase puts the slicer's own sampling instant (its clock crossing plus the measured aperture) on the model's sampling instant for the even symbols, the centre of its timing opening at 1e-12 (doc/model.md), from the pulse response's latency and the measured clock path delay, as a bang-bang CDR on the data edges would.

## Lane run

The lane powers up from zero (doc/failures/lane-operating-point.md). The rails ramp in 1.5 ns, the bias cell brings every tail up, and the rail settles within about 4 ns more (doc/failures/lane-power-up-settling.md). The 2 GHz dividers leave reset at 4.5 ns, the first divider 0.36 to 0.68 ns later through the reset delay cell (doc/clock.md), and the CMOS word divider at 7.0 ns. Both sides of each coupling capacitor start at their own level (doc/failures/lane-coupling-capacitor-start.md).

The compared window runs in two parts side by side, each a lane deck of its own in a folder of its own (lane/part1, lane/part2), with its own power-up, thermal hold and preamble. One Gray-coded PRBS-7 of 288 symbols runs on across the parts. Each part sends from 5.0 ns the 16 symbols before its own window as preamble, then its window, so every compared symbol carries its own history and is compared once.

| Part | Symbols compared | 4 GHz edges | 2 GHz edges | Branch words | Stop |
|---|---|---|---|---|---|
| 1 | 16 to 167 | 36 | 18 | 2 | 19.0 ns |
| 2 | 168 to 287 | 28 | 14 | 1 | 16.5 ns |

The first part carries two words of the branch, because the second word is read about 3.9 ns after its last symbol is sent and a part with one word can stop earlier. At the word divider's earlier release (5.0 ns) the first word of a run started inside the preamble at every corner, so three words needed a window of 264 symbols and a run of 25 ns. Its reset is now released at 7.6 ns, and it counts from the first edge of its clock (clk2g_converter) after that. The first word then starts at symbol 24 to 28 of a part, inside the compared window, and two words fit in the first part.

The release time is set by where the divider's clock edges fall. We ran the first part's deck of the lane runs of commit e8ae7c6 (release at 7.0 ns, schematic) again at each corner to 8.5 ns with clk2g_converter saved. Against a release crossing at 7.011 ns its rising edges fell at 6.989 and 7.491 ns at typical, 6.954 and 7.461 ns at slow, 7.299 ns at fast and 7.331 ns at cold. At typical an edge came 22 ps before the release, so whether the divider counted it was in doubt, and at cold the first word started at symbol 16, the first compared one. With the release crossing at 7.611 ns the nearest edge lies 0.12 ns away at typical, 0.15 ns at slow, 0.19 ns at fast and 0.22 ns at cold, and the divider counts from one edge later at every corner, which moves the first word by 8 symbols. The lane prints that distance for each part (word_release_margin_ps).

The lane runs at the temperatures of the chip in operation. Every npn13G2 heats itself with a time constant of 5 to 11 ns (11.4 ns at Nx=1, doc/failures/hbt-thermal-capacitance-floor.md), so a lane that started at ambient was still warming through its compare (doc/failures/lane-thermal-transient.md). Before the lane run the same deck runs once with start_run=1, as the lane runs: the same power-up, resets and pad and plate holds, the clock running and the transmitter sending the lane's PRBS from symbol 0 through the channel. It has no thermal hold, leaves out the CMOS blocks that carry no HBT (deser8, div_cmos, both clkbuf_cmos, the deser8 input stages on the converters and the clock inputs of the other fifteen deser8), and stops at 10 ns at a 5 ps step cap. model/lane.py takes each of the 966 thermal nodes over the window from 6 to 10 ns, eight whole 2 GHz periods once every clock runs, and gives each device its mean power over the window times its thermal resistance. A thermal node is Rth parallel Cth driven by the device's power, so this is mean(T) + tau (T(10 ns) - T(6 ns)) / 4 ns, with tau from the device's Nx. Static devices (tails, DAC sources, the bias cell, the off trim pair) come out at their static rise by the same rule.

The window holds only about 32 symbols of each phase, and their decisions are not balanced: the Q middle slicer decides high in 34% of them. The halves of each pair whose data is balanced in operation (front end, middle slicers, MSB XORs, every demultiplexer data pair and converter) therefore take the mean of the two. The front end's four main tails, which the extraction renames because the two on each emitter can be swapped, are found by their base net (vbt) and all take their mean. The outer slicers and the LSB XORs keep the window's decisions (72 to 82% one way against about 75% in operation), so their halves differ by up to 4.2 K, as the running chip's do. In the start run at typical on commit 7d2ce6a (schematic, outside CI, with the codes of `signoff sim` of the model bench) clock pairs and followers on clocks come out equal within 0.05 K, and the slicers' clock pairs within 0.11 K, since their track and hold devices sit at different collector voltages. The dividers' force devices and the MSB XORs' xq1 and xq3, which are off in operation, stay at 0 K. The lane run then holds each thermal node at its target through a behavioural source of 1 W/K (thermal.sp) until 4.5 ns, when the dividers start, and from then on each device's own dissipation holds its temperature. The start run prints start_cpu_s, thermal_nodes, thermal_rise_max_k, thermal_split_max_k (the largest split between the halves of any pair), thermal_balanced_nodes and thermal_balanced_shift_max_k (the nodes set to their pair's mean and the largest move that made), and writes every node's window value and target to targets.json in its folder. tests/test_lane_start.py checks the targets of a start run at typical (tests/cases/lane_start_typical.json).

The lane also starts with the CTLE's switched peaking capacitors at their operating charge. Their far plates bleed to vss through 20 kohm, about 10 ns for the largest, and the power-up lifts them with the CTLE's emitters. The deck holds the six plates at vss until 4.5 ns (doc/failures/lane-peaking-switch-start.md). Without this the peaking was low through the first half of the compare, and the lane's eye at cold was 30 mV smaller there than in the second half.

Every block is a transistor cell, as in the slice, except where the table says otherwise.

| Part | In the lane |
|---|---|
| transmitter, channel, pads, T-coils, front end | both sides |
| 8 GHz clock buffer, six slicers, four XORs | all |
| CML dividers and their clock buffers | all: the first divider, a 2 GHz divider for each stream set and five buffers |
| demultiplexers at 4 GHz and at 2 GHz | all twelve, with real data |
| CML-to-CMOS converters | the clock converter, and one on each of the sixteen 2 GHz outputs, so each output carries its follower and route |
| deser8 | the branch on s2_i_msb_00 in full; the other three converters of xm2_i_msb_0 and xm2_q_msb_0 each drive the first two inverters of a deser8 data input, and the other twelve drive 10 fF of route |
| CMOS clock trees, div_cmos | both trees and the divider, in full |
| clock inputs of the other fifteen deser8 | the first two inverters of the shift clock and of the word clock, fifteen times by width |

The twelve converters that load the other 2 GHz outputs cost the start run 4% more CPU time (210 against 202 CPU s at typical on commit 7d2ce6a, outside CI), and whole converters are simpler to place than their input stages alone, which no listed cell holds.

Route estimates sit on every clock line: 100 fF a line on the slicer clock, 20 fF on each divider output, 50 fF on each 4 GHz line, 90 fF on each line of the I set's 2 GHz clock (four demultiplexers and the clock converter), 80 fF on each line of the Q set's and 150 fF on each CMOS clock. Each block group draws its supply through its own ammeter from the die rails.

## Compare

Before any compare the bench checks that the lane carries a signal: the peak slicer input after the preamble must reach half of h0, and the front end must draw at least 6 mA. Otherwise it stops with an error.

The compare reads the eight 4 GHz streams on their demultiplexer clocks, the sixteen 2 GHz streams on the rising edges of their own set's 2 GHz clock, and the branch word on the falling edges of clk250, each through its table of the word map in doc/word_map.md. The count compared is fixed by the deck. A sampling edge (or word) counts only when every stream's bit at it falls inside its part's window, and in each part each table compares exactly its first edges as the table above gives. Over both parts that is 64 edges at 4 GHz (256 symbols), 32 edges at 2 GHz (512 bits) and 3 words of the branch (24 bits). Each part searches its own 4 GHz latency and ties its own 2 GHz and branch latencies to it. The counts and errors are summed over the parts, the energy is the mean over the compared time of both, and every other figure is the worst of the two. The eyes pool the samples of both parts.

### Latencies

Only the 4 GHz table searches its latency. Among the latencies that give the part's whole edges it takes the one with the fewest errors. The 2 GHz latency follows from it, and the branch latency from the 2 GHz one, edge by edge through the pipeline. A free search would pass a branch table on the wrong stream, because the LSB of Gray PRBS-7 is its MSB 64 symbols later and the Q set's s2_q_msb_00 carries the symbol just before the one on s2_i_msb_00.

The tie rests on three facts of the circuit:

- A 2 GHz demultiplexer takes the bit at its clock's rising edge to q0 and the bit at the falling edge to q1. Each 2 GHz clock edge comes a divider and buffer delay after an edge of the other set's 4 GHz clock, which puts it close to a read edge of its own set's 4 GHz streams. Each capture edge is tied to the nearest of those read edges and takes the symbol that the 4 GHz table gives there.
- A shift edge of the branch deser8 takes the bit at its first flip-flop. The delays from the 2 GHz clock's falling edge to a change of s2_i_msb_00, through the converter and through the data delay chain are each timed in the run, from the transitions that each one causes. The shift edge moved back by their sum falls near the middle of a 2 GHz bit, and it is tied to the nearest read edge of that stream.
- A word read on a falling edge of clk250 holds the bits of the eight shift edges before the clk250 rising edge that loaded it, with q7 the newest.

Each row of a table then gives a latency, and all rows must give the same one, or the compare is refused. The nearest edge is the right one up to half a period away, and the compare refuses a tie beyond 3/8 of a period (94 ps at 4 GHz, 188 ps at 2 GHz). It also refuses a load with a shift edge between the clk250 rise and the first change of the word outputs. The distance of each tie is printed. For the 2 GHz tie it is the divider and buffer delay against a quarter of the 4 GHz period, which would have to move by about 80 ps to reach the limit. For the branch it grows as the deserialiser's margin at its first flip-flop shrinks. The data delay is timed stage by stage, because in all it can exceed a 2 GHz period. In the lane run of commit d97611b at typical (schematic) the data reached the first flip-flop 543 ps after the 2 GHz clock edge (17, 193 and 334 ps through the demultiplexer, the converter and the delay chain).

We ran the compare on the raw file of that run. The true map gave no error in any table, at latencies of 9, 5 and -18 symbols, with ties of 13.6 ps at 2 GHz and 36.6 ps for the branch. A branch table on the LSB gave 12 errors in 24 bits, and a branch tied to s2_q_msb_00 was refused (a shift edge, moved back by the delays timed against that stream, lay 466 ps from the nearest read edge). tests/test_lane_tie.py builds a synthetic lane from the delays of that run and gets the same latencies.

### Eyes and the model

The lane's eyes are measured at the slicers' own sampling instants, which are the slicer clock crossings after the preamble plus the slicer's aperture. Each instant takes the symbol nearest to it at the latency of the model's pulse response. The model's three eyes are taken at the same instants over the same symbols. For each symbol the model's pulse is sampled at the lane's instant for it, counted from the start of that symbol at the transmitter, and the sequence sent is summed with the CTLE's compression of the outer level. The model's agreement is then judged eye by eye, and the phase between the two instants is a figure of its own.

On the same raw file the lane's eyes were 143.6, 151.4 and 158.6 mV. The model's at the lane's instants, from the pulse that run wrote (pulse.json), were 159.6, 166.1 and 163.6 mV. That gives an eye_error_pct of 11.1% (11.9% against the model's eye at its own best instant, as printed by that run), an eye_error_worst_pct of 11.1% on the lower eye and a phase_error_ps of -0.15 ps.

| Figure | Meaning |
|---|---|
| slicer_swing_mv, frontend_ma | peak slicer input and the front end's current after the preamble |
| bit_errors | errors over the three compares (also printed per table) |
| symbols_compared | symbols compared on the 4 GHz streams |
| stream2_bits_compared, branch_bits_compared | bits compared at 2 GHz and at 250 MHz |
| latency4_symbols_part1, latency2_symbols_part1, latency_branch_symbols_part1 | the latency of each table in part 1 (part2 likewise), the first searched and the others tied to it |
| bit_errors_4ghz_part1, tie2_skew_ps_part1 and so on | each part's errors and ties, beside their sum or worst over the parts |
| word_release_margin_ps | time from the word divider's reset release to the nearest rising edge of its clock, least over the parts |
| tie2_skew_ps, tie_branch_skew_ps | largest distance from a 2 GHz capture edge to its 4 GHz read edge, and from a shift edge moved back by the data delay to its 2 GHz read edge |
| eye_low_mv, eye_mid_mv, eye_high_mv, eye_min_mv | the lane's three eye heights at the slicer inputs at the slicers' sampling instants, and the smallest |
| model_eye_low_mv, model_eye_mid_mv, model_eye_high_mv | the model's eyes at the same instants over the same symbols |
| eye_error_pct | the difference between the model's smallest eye and the lane's, in percent of the lane's smallest eye |
| eye_error_worst_pct | the largest of the three differences eye by eye, each in percent of the lane's eye |
| phase_error_ps | the lane's sampling instants less the model's best instant, both from the start of the symbol at the transmitter, averaged over the compared symbols (positive when the lane samples later) |
| eye_best_offset_ps, eye_best_mv | the offset from the lane's instant at which the smallest eye is largest, and that eye |
| timing_margin_early_ps, timing_margin_late_ps, timing_margin_ps | the lane's mean sampling phase less the early edge of the model's opening at 1e-12, the late edge less that phase, both on the transmitter's symbol timing, and the smaller of the two (row timing_margin, at least 6.25 ps) |
| bounce_mvpp | vcc less vss on the die side of the package, peak to peak, over the compared window |
| energy_pj_per_bit | sum over blocks of rail voltage, mean current and count in the slice, over 32 Gb/s |
| demux_margin_ps, demux2_margin_ps | smallest time from a demultiplexer clock crossing to a transition of its data, and the same per stream set (demux_margin_i_ps, demux2_margin_q_ps and so on) |
| deser_margin_i_ps, deser_margin_q_ps, deser_margin_ps | smallest time from a shift edge to a data transition at the first flip-flop of deser8, for the branch's own data and for the Q set's converter output through the same data delay, and the smaller of the two |
| vbc_fwd_BLOCK_mv, tail_vce_BLOCK_mv | worst collector-base forward bias of the switching devices and least Vce of the tails, over the compared window, for one instance of each CML block (model/lane.py, HEADROOM) |
| energy_GROUP_RAIL_pj | each ammeter's share of the energy a bit, with its count in the slice |
| start_cpu_s, thermal_nodes, thermal_rise_max_k, thermal_split_max_k | CPU time of the start run, the thermal nodes it holds, the largest steady rise and the largest split between the halves of a pair |
| thermal_balanced_nodes, thermal_balanced_shift_max_k | nodes of balanced pairs set to their pair's mean, and the largest move |
| lane_part1_cpu_s, lane_part1_wall_s, lane_part2_cpu_s, lane_part2_wall_s, lane_wall_s | CPU and wall time of each part, and the wall time of both side by side |
| lane_cpu_s, lane_cpu_s_per_bit | CPU time of both parts, and that over the 608 bits they send |

doc/eye_typical.png and doc/eye_slow.png show the slicer input of the lane bench in the CI run of 21be68c (schematic), folded on the slicer clock's rising crossings, made by `python3 -m model.plots RUN doc --corner C --plots eye` on that run's folder.

## Energy counts

Each ammeter's current is multiplied by the count of its cells in the slice over their count in the lane deck (model/lane.py, supplies(), with a test). The sixteen data converters are all in the deck, and the branch deser8 stands for sixteen. The clock inputs of the other fifteen deser8 and the three deser8 data inputs draw from the rail directly, since the branch deser8 already counts them.

## Energy by block

Energy a bit at typical, each block group from its own ammeter times its count in the slice, from the lane bench in the CI run of commit edc7d52 (extracted front end). The groups add up to the row energy, 6.37 pJ/bit against the specification's 7.5 pJ/bit.

| Block group | pJ/bit |
|---|---|
| front end (CTLE with its trim pair and clamps) | 0.681 |
| bias cell | 0.065 |
| 8 GHz clock buffer | 0.460 |
| six slicers | 1.352 |
| four XORs | 0.353 |
| three CML dividers | 0.378 |
| four clock buffers at 4 and 2 GHz | 0.636 |
| four demultiplexers at 4 GHz | 0.747 |
| eight demultiplexers at 2 GHz | 0.749 |
| sixteen CML-to-CMOS converters | 0.730 |
| clock converter | 0.019 |
| two CMOS clock trees | 0.033 |
| div_cmos | 0.007 |
| sixteen deser8 | 0.156 |
| total | 6.366 |
