Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second review of the plan added four cases (R1 to R4). The table keeps each failing case, its severity, the fix, and the test or run that covers it now. A finding whose part is not built yet says so, and its rule stands in signoff/pending until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Emitter followers between CTLE and slicers left the slicer clock pair forward biased at every corner.
     - high
     - The CTLE collectors (about 2.15 V) drive the slicer data pairs directly, and the clock reaches the slicers one Vbe lower through the followers of the 8 GHz clock buffer.
     - The frontend bench prints ctle_vbc_fwd_mv and the model bench prints slicer_vbc_fwd_mv, clock_slicer_tail_vce_mv and clock_divider_tail_vce_mv at every corner. The lane prints vbc_fwd and tail_vce for one instance of every CML block at every corner, and carries the PRBS with no error at the cold corner (row prbs). See L5 for the tails at cold.
   * - DR2
     - One 4 GHz phase for all four first-stage demultiplexers samples one stream set near its transitions.
     - high
     - Each div2_cml brings out both quadrature outputs. The I streams are demultiplexed on the phase that toggles on the 8 GHz fall and the Q streams on the one that toggles on the rise.
     - The lane compares all eight 4 GHz streams at every corner (rows prbs_typical and prbs) and prints demux_margin_i_ps and demux_margin_q_ps, 42 to 53 ps at the four corners in the lane runs of 2e1a693.
   * - DR3
     - A quantile search to exactly 25% or 50% stops inside a level of Gray PRBS-7.
     - high
     - The search takes the first and last codes with 23 to 27% (48 to 52%) beyond the slicer and sets the threshold midway.
     - The level shares of Gray PRBS-7 (31, 32, 32, 32 of 127) are a unit test (tests/test_sources.py). The logic bench (python3 -m model.logic_bench, doc/logic.md) trains the RTL on the typical and slow models and holds every final code, coarse search included, to a quarter of its eye from either edge, with PRBS-7 lock and no error after done.
   * - DR4
     - 63 codes of 4.0 mV give exactly the 252 mV range minimum.
     - high
     - Step at least 4.0 mV in every sample and corner, about 4.2 mV at typical.
     - The latch bench (benches/latch.sp) runs the trim search and measures the offset after trim, the range of each sign from code 0 and the step in 16 fixed-seed mismatch samples at each corner (rows latch_offset, dac_range and dac_step). The range spread with the bias cell's mismatch, so the step was raised to about 4.7 mV (doc/failures/latch-dac-range-spread.md).
   * - DR5
     - If the model seeds its own slicer offsets, the trim codes are wrong for the lane's transistors.
     - medium
     - The model takes each slicer's offset from the transistor slicer at the same corner.
     - The model bench measures the offset with model/slicer_measure.py, and a missing or garbled slicer measurement fails (tests/test_slicer_measure.py). The lane runs on the codes that the RTL found on each corner's model and carries the PRBS with no error at every corner (rows prbs and model_agreement).
   * - DR6
     - A switch across the CTLE outputs cannot short them in trim.
     - medium
     - In trim the CTLE tail moves to a dummy pair at the input common mode that shares the loads.
     - The frontend bench prints trim_residual_mv with a PRBS applied (0.11 mV at typical).
   * - DR7
     - Centring near the outer eye's upper edge runs off the DAC.
     - medium
     - Untrimmed offset held to 10 mV, h0 held to 200 to 250 mV, and an end code with no error counts as an edge.
     - h0 is about 300 mV at every corner, above the plan's 250 mV, because the DC gain row sets a floor, so the far edge of each outer eye lies beyond the DAC's reach. Coarse search and centring take the DAC end code as that edge, and centring raises its flag as a warning while training goes on to done (doc/logic.md). The logic bench's cases check the flag wherever the model puts an edge beyond the DAC, and its dac_range case scales the pulse by 1.3. The model bench prints largest_code and the flags at every corner.
   * - DR8
     - One peaking zero leaves too much ISI for a 40 mV eye budget.
     - medium
     - A low-frequency shelf near 400 MHz in the same emitter network.
     - The model bench prints isi_sum_mv, eye_worst_mv (peak distortion) and eye_model_mv (the lane's PRBS-7) at every corner. Row eye_slow is met (136 mV at slow in the lane run of 2e1a693). Row model_agreement is met at typical, slow and fast and missed at cold, where the lane's self-heating still settles through the compare (doc/failures/lane-thermal-transient.md, signoff/pending).
   * - DR9
     - With 40 fF at the pad and C_L 10% high, return loss at the slow corner is only about -18 dB.
     - medium
     - Pad held to 25 fF (estimated), C_L within 5% over corners.
     - Rows return_loss and return_loss_stretch at four corners; the frontend bench prints cl_ff per corner (243 to 257 fF).
   * - DR10
     - The fault budget left the 30-minute aim no slack.
     - medium
     - Faults are costed as row times corners times samples, and the T-coil fault aims at the frontend bench.
     - The CI wall time is recorded in the README. The T-coil fault reruns the frontend bench only.
   * - R1
     - No bench checks the order of I and Q symbols in the word, so a wrong word map passes.
     - high
     - The lane samples all sixteen 2 GHz outputs on the deserialiser's clock edge and compares them through the word map of doc/word_map.md with one latency for all streams, so a wrong I and Q order fails.
     - tests/test_compare.py (a swapped map must fail). The lane at every corner compares all three tables through the map of doc/word_map.md with no error.
   * - R2
     - Coarse search cannot isolate an outer slicer by parking the other one inside the signal.
     - high
     - The centre threshold is set first. The upper slicer then counts MSB=1 with LSB=0 and the lower one MSB=0 with LSB=0, and neither is parked.
     - The sequencer sets both centre thresholds first and then counts symbols at +3 (MSB=1, LSB=0) for a high slicer and symbols not at -3 for a low slicer, with nothing parked (rtl/pam4rx_sequencer.sv, doc/logic.md). The logic bench's training cases hold each coarse-then-centred code inside its eye.
   * - R3
     - Return-loss and CTLE rows can pass on the schematic while the requirement is on the extracted front end.
     - high
     - A configuration of kind analog for the drawn front end, with DRC, LVS and the same rows on its extracted netlist.
     - Not built yet: the rows stand in signoff/pending, and so does the analog configuration.
   * - R4
     - Deserialiser and gearbox use the same 250 MHz edge with no agreed timing.
     - medium
     - The gearbox captures on the falling edge of clk250, and the flow constrains its inputs with the deser8 output delays measured at the corners.
     - The gearbox keeps the last two words captured on the falling edge of clk250 and pairs them on clk125, so the pair is in time order whenever reset is released (rtl/pam4rx_gearbox.sv). The logic bench drives each word just after a rising edge of clk250 and trains with all four word-map forms. The flow's input constraints are not built yet and stand in signoff/pending (gearbox-capture).

Review of the design at commit 8a33f70
--------------------------------------

The design at commit 8a33f70 was read as a designer reads a lane and run where a figure was in doubt. The table keeps each finding (L1 to L12) and the review of the plan's changes that followed (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On a new machine the generated channel netlist came out with 278268.6 ohm where the committed one had 278268.5, so the committed-view test and signoff's rebuilt check failed.
     - high
     - The fitted element table is a literal in model/channel.py and the writer only formats it. requirements.txt is pinned, and .ci/run installs it into a fresh virtual environment.
     - tests/test_channel.py (the committed table against a fresh fit, and a stale table failing); .ci/run on a clean clone with an empty HOME.
   * - L2
     - cml2cmos_clock, a second subcircuit in cells/cml2cmos.sp, was dropped from signoff's netlist, so every lane run stopped at its first line.
     - high
     - cml2cmos, cml2cmos_clock and cml2cmos_receiver are listed cells, each in a file of its own (doc/failures/lane-clock-converter-netlist.md).
     - The lane bench at typical reaches its compare (README, results).
   * - L3
     - The lane bench ran past signoff's 60 minutes at typical.
     - high
     - The lane is one plain deck of 24 ns (data from 5.0 ns, once the bias and the rail have settled) at a 2 ps step cap, and the model stage makes fewer and shorter runs. A lane bench takes 27 to 33 CPU minutes a corner, the model stage about 7.
     - The README records the CPU time of the model stage and of the lane deck, and the 2 ps cap against a 1 ps run of the same deck.
   * - L4
     - clk2g and clk250 each drove one deser8 in the lane. With the other fifteen clock inputs at the slow corner clk2g swung only 0.08 to 0.99 V and div_cmos skipped edges.
     - high
     - clkbuf_cmos, a four-stage tree for each clock, sized for sixteen deser8 and 150 fF of route. The lane carries the other fifteen deser8 clock inputs and the route.
     - benches/cmos_end.sp at four corners (doc/cmos.md); the lane at every corner compares 24 branch bits with no error (row branch_bits).
   * - L5
     - At the cold corner the slicer's clocked tails and the first divider's keep 0.24 V of Vce, and their clock pairs reach 0.63 V of forward bias.
     - medium
     - The head resistor of the 8 GHz buffer (clkbuf_cml slicer=1) is 50 ohm instead of 140, which raises the slicer clock by about 90 mV. The slicer bench's clock moved with it (CLOCK_LIFT in model/slicer_measure.py).
     - The model bench prints clock_slicer_tail_vce_mv and clock_divider_tail_vce_mv from benches/clock.sp at every corner: 317 and 322 mV at cold, 523 to 603 mV elsewhere (lane runs of 2e1a693). The lane at cold carries the PRBS with no error.
   * - L6
     - Latches driven at their own output level are forward biased by their swing (div2_cml 0.35 to 0.42 V, demux_cml 0.33 to 0.35 V, the xor_cml quad 0.30 to 0.32 V).
     - medium
     - Latch loads cut to about 185 mV (div2_cml, xor_cml) and 170 mV (demux_cml) of swing with the tails kept (doc/failures/latch-forward-bias.md).
     - The lane prints vbc_fwd for one instance of each block at every corner: 0.17 to 0.20 V for the dividers, demultiplexers and XOR in the lane runs of 2e1a693. The slicer's input pair still reaches 0.27 to 0.30 V for about 20 ps at a full-scale step (doc/slicer.md).
   * - L7
     - The CML clock lines carried no route capacitance in the lane.
     - medium
     - benches/lane.sp puts 100 fF a line on the slicer clock, 20 fF on each divider output, 50 fF on each 4 GHz line, 150 fF on each 2 GHz line and 150 fF on each CMOS clock.
     - The lane prints demux_margin_ps and demux2_margin_ps.
   * - L8
     - The BER estimate takes the worst-case slope over every cursor for its random jitter, so the fast corner reads far worse than the slow one with similar eyes.
     - medium
     - The rms slope over the symbol statistics for random jitter and peak distortion over the jitter window for the deterministic part, with an estimate per eye (doc/model.md).
     - tests/test_link.py (a one-cursor known answer, more ISI never giving a lower rate); the model prints ber_low, ber_mid and ber_upper at every corner, and doc/bathtub_slow.png.
   * - L9
     - Under uic the coupling capacitors started at 0 V, so the lane carried no signal.
     - high
     - Both sides of each coupling capacitor get an initial voltage (doc/failures/lane-coupling-capacitor-start.md).
     - The lane prints slicer_swing_mv and frontend_ma and makes no compare without them.
   * - L10
     - The compare took the latency with the fewest errors whatever the count compared, so a latency with 10 bits of overlap beat the true one.
     - high
     - A sampling edge counts only when every stream's bit at it falls inside the compared window, each table compares a fixed number of whole edges, and only latencies that give that many are searched.
     - tests/test_compare.py: a stream one symbol late must fail, and a latency with six matching edges must not be taken over the true one.
   * - L11
     - The lane's eyes at the slicer clock crossing were about half the model's, and the LSB streams carried 12 errors in 576 bits.
     - high
     - The clock path is measured with the lane's loads (benches/clock.sp: route, running divider and its buffers) and the slicer's own sampling instant (aperture_ps, from its setup and hold at the pins) moves the clock phase. The lane samples its eye at that instant and prints the offset at which its smallest eye is largest.
     - The lane at typical: eye_min_mv, eye_best_offset_ps and eye_error_pct (README, results).
   * - L12
     - The branch word at 250 MHz disagreed with its own clean 2 GHz stream.
     - high
     - The deser8 words equal the bits shifted in. The branch compare searched too few latencies: words read from the start of the run carry symbols from before the window, so the true latency is negative by more than a word. Every latency the received words allow is now searched.
     - tests/test_compare.py (a latency beyond one word back); the lane at typical compares 24 branch bits.
   * - P1
     - A lane bench of 30 CPU minutes a corner could not be reached from the measured rates.
     - high
     - At most 45 CPU minutes a corner, the model stage at most 8.
     - The README records the CPU time of both, naming the run.
   * - P2
     - The CI sum missed 120 minutes on 2 cores.
     - high
     - CI is planned for 8 cores, with one lane bench as the longest path.
     - The README records the CI wall time on this machine.
   * - P3
     - One 2 GHz edge can give the I and Q stream sets at most 94 ps each.
     - high
     - Each stream set has a 2 GHz divider of its own: the I set's on the rising edge of c4i, the Q set's on the falling edge of c4q, both from one reset (doc/clock.md). On its own set's 4 GHz clock a divider would land 60 ps late. The two starts give forms 0 and 1 of the word map, both in the logic's lock search.
     - The lane prints demux2_margin_i_ps and demux2_margin_q_ps at every corner: 91 to 114 ps in the lane runs of 2e1a693. Form 1 leaves the Q set's data 33 ps from a shift edge at the deser8 flip-flops (deser_margin_q_form1_ps at typical), which stands in signoff/pending (q-set-release).
   * - P4
     - A lane with two 2 GHz demultiplexers left the 2 GHz clock buffer driving two clock inputs of eight.
     - medium
     - The lane carries all eight 2 GHz demultiplexers with their real data, and each of the four converters on xm2_i_msb_0 and xm2_q_msb_0 drives a deser8 data input.
     - Reading benches/lane.sp.
   * - P5
     - The energy sum multiplied only the CMOS branch, so a reduced lane read low.
     - medium
     - Each ammeter's current is multiplied by its cells' count in the slice over their count in the deck, and the CMOS clock trees are in the sum.
     - tests/test_compare.py (the counts of the lane deck, and garbled decks failing).
