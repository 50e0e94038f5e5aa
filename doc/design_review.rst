Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second review of the plan added four cases (R1 to R4). The table keeps each failing case, its severity, the fix, and the test or run that covers it now. A finding whose part is not built yet says so, and signoff/pending lists that part until it exists.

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
     - The model bench prints slicer_vbc_fwd_mv, clock_slicer_tail_vce_mv and clock_divider_tail_vce_mv at every corner. The frontend_transient bench (benches/frontend_transient.sp) prints ctle_vbc_fwd_mv. No row reads it, so it runs under `signoff sim` and not in CI. The lane prints vbc_fwd and tail_vce for one instance of every CML block at every corner, and carries the PRBS with no error at the cold corner (row prbs). See L5 for the tails at cold.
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
     - In trim a copy of the CTLE pair with its bases on one node carries the tail current into the same loads (N15).
     - The trim bench's rows trim_difference and trim_difference_sigma (N15).
   * - DR7
     - Centring near the outer eye's upper edge runs off the DAC.
     - medium
     - Untrimmed offset held to 10 mV, h0 held to 200 to 250 mV, and an end code with no error counts as an edge.
     - h0 is about 300 mV at every corner, above the plan's 250 mV, because the DC gain row sets a floor, so the far edge of each outer eye lies beyond the DAC's reach. Coarse search and centring take the DAC end code as that edge, and centring raises its flag as a warning while training goes on to done (doc/logic.md). The logic bench's cases check the flag wherever the model puts an edge beyond the DAC, and its dac_range case scales the pulse by 1.3. The model bench prints largest_code and the flags at every corner. The latch bench measures the untrimmed offset at 12.4 mV (1 sigma over 16 samples) at slow in the CI run of 21be68c, against the plan's 10 mV at 3 sigma, so that hold is not met. The trim range still covers it (DAC range at least 264 mV from code 0 at every corner in the CI run of acf2372).
   * - DR8
     - One peaking zero leaves too much ISI for a 40 mV eye budget.
     - medium
     - A low-frequency shelf near 400 MHz in the same emitter network.
     - The model bench prints isi_sum_mv, eye_worst_mv (peak distortion) and eye_model_mv (the lane's PRBS-7) at every corner. Row eye_slow is met (136 mV at slow in the lane run of 2e1a693). Row model_agreement is judged eye by eye at the lane's own sampling instant (M10) on a model fitted out of sample (M6), with the lane at its steady temperature (M2).
   * - DR9
     - With 40 fF at the pad and C_L 10% high, return loss at the slow corner is only about -18 dB.
     - medium
     - Pad held to 25 fF (estimated), C_L within 5% over corners.
     - Rows return_loss and return_loss_stretch at four corners; the frontend bench (benches/frontend.sp, AC analyses only) prints cl_ff per corner, 249 to 263 fF on the extracted front end against the 255 fF that the T-coil is sized on (CI run of 50ffe61).
   * - DR10
     - The fault budget left the 30-minute aim no slack.
     - medium
     - Faults are costed as row times corners times samples, and the T-coil fault aims at the frontend bench.
     - The CI wall time is recorded in the README. The T-coil fault reruns the frontend bench only, whose deck holds the AC analyses alone since the transients moved to the frontend_transient bench.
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
     - signoff/frontend.toml (kind analog, on the locked signoff/frontend.limits.toml) judges DRC, LVS, the extraction and return_loss on the extracted front end at four corners, and pam4rx.toml simulates the extracted netlist in every bench (layout key for frontend), so return_loss, ctle_peaking, ctle_dc_gain and every lane row are met on it in the CI run of 50ffe61 (README, doc/frontend.md).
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
     - The lane is one plain deck of 24 ns (data from 5.0 ns, once the bias and the rail have settled) at a 2 ps step cap, and the model stage makes fewer and shorter runs. The lane deck cost 2810 to 3563 CPU s a corner in the CI run of acf2372 (47 to 59 CPU minutes) and 3469 CPU s at typical in a run of d97611b on a loaded machine, against the plan's 45 CPU minutes, and the model stage took 672 to 984 CPU s in that CI run. The budget is not met, and M1 carries it on.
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
     - The README records the CPU time of both, naming the run. The figures under L3 do not meet this budget, and M1 carries it on.
   * - P2
     - The CI sum missed 120 minutes on 2 cores.
     - high
     - CI is planned for 8 cores, with one lane bench as the longest path.
     - The README records the CI wall time on this machine.
   * - P3
     - One 2 GHz edge can give the I and Q stream sets at most 94 ps each.
     - high
     - Each stream set has a 2 GHz divider of its own: the I set's on the rising edge of c4i, the Q set's on the falling edge of c4q, both from one reset (doc/clock.md). On its own set's 4 GHz clock a divider would land 60 ps late. The two starts give forms 0 and 1 of the word map, both in the logic's lock search.
     - The lane prints demux2_margin_i_ps and demux2_margin_q_ps at every corner: 91 to 114 ps in the lane runs of 2e1a693. The release order of M3 gives form 0 at every release phase, so form 1 no longer arises.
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

Review of the design at commit d97611b
--------------------------------------

The design at commit d97611b was read as a designer reads it and run in short decks, the lane's cost was measured on a clean clone, and the plan's changes that followed (Q1 to Q3) were worked through by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - CI took 115 minutes on acf2372 and 119 on d97611b against the 120 allowed, before the layout, its configuration, the layout fault and the flow are added.
     - high
     - The model stage runs its decks side by side (model/bench.py, one ngspice a worker, with the pool set by PAM4RX_WORKERS). The step deck (step and fit runs) uses KLU, with the same waveforms within 2 uV at typical and cold. A start of the lane from its operating point was tried again and failed (doc/failures/lane-operating-point.md), so the lane keeps its power-up and the lane deck's CPU time stands. The front end deck's transients run on a 1 ps step, which brought the slow corner from 29 to about 5 minutes (doc/failures/frontend-slow-time-step.md). They now run in a deck of their own (benches/frontend_transient.sp), which neither CI nor the T-coil fault runs. The lane deck runs at a 3 ps step cap, checked against the 2 ps cap at typical once the lane's start was mended. KLU under uic, a smooth bench clock, a start run at a larger step, a faster thermal settling, an operating point or .ic start from the start run's state and a saved power-up were tried on the lane and not taken (doc/failures/ci-time.md), so the hour is not met and stands in signoff/pending (ci-time). The model stage took 425 to 467 s of wall time in the CI run of 21be68c, so its 6 minutes are not met either.
     - The README records the CI wall time and each bench's CPU time, naming the run.
   * - M2
     - The lane powered up from zero under uic, so every HBT warmed through the compare while the chip runs at its steady temperature, and model_agreement missed at cold (21.4%) for that reason alone.
     - high
     - The lane deck runs first as a start run (start_run=1) with the resets held, the clock stopped after 3 ns and no transmitter or channel. model/lane.py extrapolates the steady rise of each of the 942 thermal nodes from three 1 ns windows at 6, 10 and 14 ns, and the lane run holds each thermal node there through a 1 W/K behavioural source until 4.5 ns (doc/failures/lane-thermal-transient.md, doc/lane.md). It also holds the far plates of the CTLE's switched peaking capacitors at vss until 4.5 ns. The power-up lifted them, and while they bled down through the compare the peaking was low and the lane's eye small (doc/failures/lane-peaking-switch-start.md).
     - Row model_agreement at every corner, tests/test_lane_start.py and tests/test_lane_deck.py. The lane prints start_cpu_s, thermal_nodes and thermal_rise_max_k.
   * - M3
     - The word-map form was decided by a race of two weak pull-ups rather than by where reset fell, and form 1 left the Q set's deser8 only 2 ps (cold) to 46 ps (fast).
     - high
     - A reset delay cell (cells/reset_delay.sp) releases the first divider 359 ps (fast) to 677 ps (cold) after the 2 GHz dividers, so c4q is static low when they let go and the map takes form 0 at any release phase. The deser8 data timing stays that of form 0.
     - benches/release.sp releases reset at 8 phases of the 8 GHz clock, and the project's own row release_form holds the worst form to 0 at every corner (form 0 at all 8 phases at the four corners, release deck at commit 6c85de7). The project's own row deser_margin holds the lane's form-0 deser8 margin to at least 100 ps at every corner.
   * - M4
     - Where the far edge of an outer eye lies beyond the DAC, centring sets the outer threshold from the DAC end, so a slicer with -29 mV of untrimmed offset at slow lands about 33 mV below the eye centre.
     - medium
     - Where centring finds no far edge, the outer slicer measures the middle eye's two edges in its own codes (its LSB errors against the checker's reference, with the symbols of the middle level counted as right) and its threshold is set half that height from the inner edge (rtl/pam4rx_sequencer.sv, doc/logic.md).
     - Logic bench case slow_offset (slow pulse, -30 mV on i_high): every outer threshold within 5 mV of its uncut eye's centre, 1.9 mV at worst in the bench run of 4edb5b3 (RTL on the link model). Slip outer_threshold_dac_end.patch (the old rule, midway to the DAC end) fails it with i_high and q_high about 21 mV low. The model's offset budget now takes the latch bench's worst trimmed offset, 2.5 mV, plus 5 mV for placement (doc/model.md).
   * - M5
     - The latch bench's trim search went the wrong way at -32.7 mV of offset and found no operating point at code +63 in 4 of 16 samples at fast_hot_low.
     - medium
     - The trim search measures the decision at code 0 and searches on its side. A final threshold outside its window (16 mV either side) moves the window up to three times and otherwise voids the sample. DAC sources with both switches off start from a nodeset. The bench takes a forced_offset parameter, run by make latch-forced.
     - make latch-forced at typical, where +40 mV trims to 0.0 and 1.0 mV and -40 mV to 3.5 and 4.0 mV (samples 1 and 2). Rows latch_offset and dac_range at four corners. At the crossed corners every sample gives figures. With the thermal start of eab469c, which holds each deciding pair of the slicer at one temperature until the first edge (doc/failures/latch-start-self-heating.md), latch_offset is at most 2.16 mV and dac_range at least 270.6 mV at the three crossings, and 2.0 mV and 274.4 mV at typical, 16 samples each (doc/corners.md).
   * - M6
     - The pulse fit treated the symbols after the pattern as zero though the transmitter holds its last level, so model_agreement at typical (11.9%) was met only through that artefact.
     - high
     - The pulse is fitted to three runs of 56 Gray PRBS-9 symbols, each ending with 8 unit intervals of the held last level, in one least-squares fit, so the lane's PRBS-7 is out of sample. At typical the ISI sum fell from 38.9 to 26.9 mV and the model's PRBS eye rose from 161 to 172.5 mV.
     - A known impulse through the project's transmitter PWL is recovered within 2 uV, where the old fit misses by 17.7 mV (doc/failures/model-fit-zero-after-pattern.md).
   * - M7
     - The BER estimate took the random-jitter slope at the centre instant and the deterministic worst case at the window edge, so it moved about 5 decades for 0.25 ps of sampling instant at typical.
     - medium
     - Dual-Dirac at 41 instants 0.125 ps apart over the jitter window, each with its own eye and slope, with the worst instant taken (link.window_ber, also used in the bathtub).
     - tests/test_link.py (a pulse whose slope differs between the centre and the window edge, and more ISI never giving a lower BER). doc/bathtub_slow.png is redrawn.
   * - M8
     - The branch compare passed a wrong stream, because Gray PRBS-7's LSB is its MSB 64 symbols later and nothing tied the branch latency to the 2 GHz one.
     - high
     - Only the 4 GHz table searches its latency. The 2 GHz latency follows from it through each 2 GHz capture edge's nearest 4 GHz read edge, and the branch latency from the 2 GHz one through deser8's shift edges and the data delay timed in the run. A tie more than 3/8 of a period off refuses the compare.
     - tests/test_lane_tie.py. On the typical lane run of d97611b the true map gives 0 errors in every table, a branch map on the LSB gives 12 errors in 24 and a branch fed from s2_q_msb_00 is refused.
   * - M9
     - Five slips made one at a time in the measurement code passed all 65 of its tests.
     - high
     - Known-answer tests on synthetic vectors for each slip.
     - Each of the five slips, made alone in a copy, fails a test:

       * aperture sign in the eye (test_eye_at_the_slicer_instant_after_its_clock_crossing)
       * aperture sign in the clock phase (test_clock_phase_puts_the_slicer_decision_on_the_symbol_centre)
       * eye error over the model's eye (test_eye_errors_over_the_lane_eye)
       * compression inverted (test_front_end_compression_and_pulse_from_known_runs)
       * floor for round (test_eye_index_rounds_to_the_nearest_symbol_on_either_side)
   * - M10
     - eye_error_pct compared the model's eye at its own best instant, from a pulse fitted to the PRBS-7 it then predicts, with the lane's eye at the lane's clock phase.
     - medium
     - The model's three eyes are taken at the lane's own sampling instants. eye_error_pct stays on the smallest eye over the lane's eye, and eye_error_worst_pct and phase_error_ps are printed beside it. On the typical lane run of d97611b these read 11.1%, 11.1% and -0.15 ps.
     - Row model_agreement at every corner and tests/test_lane_eye.py.
   * - M11
     - No stage of the sequencer ever reaches its time-out in the logic bench, so a flipped time-out compare, a wrong flag index and a timer that runs during freeze each passed.
     - high
     - Builds with one stage's time-out shortened (trim 800, coarse 1,400, lock 80, centring 1,000 word clocks), each of which must stop in that stage at its time-out with its own flag alone and done low. The freeze case holds freeze for 3,000 word clocks in coarse, longer than that stage's slack of 2,216.
     - Cases trim_timeout, coarse_timeout, lock_timeout, centring_timeout and freeze. Slips timer_limit_inverted.patch and timeout_flag_index.patch each fail all four time-out cases, and timer_runs_in_freeze.patch fails freeze.
   * - M12
     - Every logic bench case expects the centring flag, so a flag that is always raised passes.
     - medium
     - A case on the typical pulse scaled by 0.85, whose eye edges all lie inside the DAC, expects done with no flag.
     - Case inside_dac. Slip centring_flag_raised.patch fails it and trim_timeout.
   * - M13
     - The reset test checks outputs only after release with the clocks running through reset, so removing the reset of the output registers passed.
     - medium
     - The reset case holds both clocks high in reset, as div_cmos does, checks every output for unknown bits and its reset value from 0 ns, then at every clk250 edge for 2,000 word clocks, and reads all 16 register addresses.
     - Case reset. Slip output_registers_without_reset.patch fails it.
   * - M14
     - Reset reaches 1,329 clk125 flip-flops with no synchroniser and clears CONTROL, so the CTLE code and the freeze bit are lost whenever the host retrains.
     - medium
     - Each clock domain has a two-stage reset synchroniser, asserted at once and released on its own edge, and only the synchronisers take the pin. CONTROL[4] retrains through the clk125 synchroniser and resets the training part alone, so CONTROL and the read port keep their values.
     - Case retrain (CTLE code 5 and freeze written, retrain 200 word clocks into centring, done with CONTROL kept). Slips retrain_clears_control.patch and retrain_keeps_counters.patch fail it. The flow's constraints make the first stage of each synchroniser a false path.
   * - M15
     - The logic meets 125 MHz at slow by only 0.056 ns after repair_timing, on placement parasitics alone.
     - medium
     - A prepare clock before each plan of the sequencer registers the stage and slicer decode, the bisection tests and every candidate code, so the code multiplexers see only registers.
     - Rows setup_slack, hold_slack and route_violations from the flow bench. Before routing, on the placed logic of the flow run of d0702f7 at slow with placement parasitics, every path from a clk125 register kept at least 2.5 ns and every path from the sequencer's stage at least 2.8 ns (doc/logic.md).
   * - M16
     - The notes lagged the design, with doc/slicer.md on the 564 ohm cell, the logic bench's cases on the 4.25 mV step of an older slicer and rows L3, P1 and DR7 calling fixed what the figures contradict.
     - low
     - doc/slicer.md describes the 620 ohm cell. The logic bench's cases (tests/cases/logic_typical.json, tests/cases/logic_slow.json) were regenerated from model runs at typical and slow, their generated_by field names the runs, and the logic bench passed all nine cases on them. Rows L3, P1 and DR7 now state the measured figures.
     - Reading.
   * - Q1
     - Moving deser8's data earlier cannot give both forms 100 ps, because the Q set's two margins sum to only 202 to 232 ps.
     - high
     - The release order alone fixes the form, and deser8 keeps its data timing for form 0.
     - As M3.
   * - Q2
     - The lane's share of the CI budget assumed the operating-point start, which had failed in every stepping method.
     - medium
     - Nodesets on the latches and converters, full .ic clamps and a start from every node were tried and failed (doc/failures/lane-operating-point.md). The lane keeps its power-up under uic.
     - The README records the CI wall time against the budget.
   * - Q3
     - The outer-threshold rule took the middle eye's height in the centre slicer's codes, so with the spread of the DAC step over 16 samples a threshold set on another slicer lands 9 mV off centre at typical and 10.5 mV at slow.
     - medium
     - The outer slicer measures the middle eye's height itself, in its own codes (M4).
     - Logic bench case slow_steps (4.31 mV on the mid slicers, 4.82 mV on the high ones): every outer threshold within 5 mV of its eye centre. Slip middle_height_mid_codes.patch (the height in the mid slicer's codes) fails it by 8 to 9 mV.

Review of the design at commit 1298609
--------------------------------------

The design at commit 1298609 was read as a designer reads it and run in short decks, beside a whole CI run of the same commit on a clean clone with an empty HOME. The table keeps each finding (N1 to N14).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - CI could not hold the rest of the specification. The configurations ran one after another and the model bench started one ngspice a core at each of four corners. A CI run of 1298609 on a clean clone took 79.5 minutes, with the lane bench at fast the longest path (69.5 minutes) and four cores idle for its last 29.
     - high
     - The configurations run side by side in .ci/run, the model bench's workers are capped, and the lane window runs in two parts side by side on the idle cores. Each bench's time-out is at least 1.8 times its wall time here. Whole CI must take at most 55 minutes before the layout and 60 with it.
     - The README records the CI wall time of each configuration and of each part of the lane, naming the run.
   * - N2
     - compare.analyse, which joins the lane's measurements into the printed figures, had no test. Swapping the arguments of eye_errors and dropping the aperture from the model's sampling instants each passed every test.
     - high
     - The eyes and the model comparison are computed by compare.eye_figures, which analyse calls. A known-answer test runs it on a synthetic lane with a model 10% high and a 6 ps aperture.
     - tests/test_lane_eye.py (test_eye_figures_known_answer expects eye_error_pct 10.0 and the model's eyes 1.1 times the lane's). Each of the two slips, made alone in a copy, fails it.
   * - N3
     - The BER estimate paired the worst-pattern eye with the rms slope of random data, where the worst eye's edges move faster. At the vertical-eye instant a held-out channel with more loss and a flatter eye read about 90 decades better.
     - high
     - The time-domain form. At each instant of the deterministic jitter window the estimate is the mean over the random jitter of Q(eye margin at the jittered instant over the noise), and the worst instant is taken.
     - tests/test_link.py: a pulse whose eye is nowhere larger (scaled by 0.9, or one ISI cursor raised) never reads a better estimate at any phase, and its 1e-12 opening is no wider.
   * - N4
     - The sampling instant maximised the vertical eye and sat on the steep side of the timing opening. At slow the model's bathtub stays below 1e-12 from 3.5 ps early to 20.0 ps late, so a clock skew of 4 ps early would fail where 20 ps late would not.
     - medium
     - The clock phase at the centre of the 1e-12 opening of the bathtub, where a bang-bang detector on the data edges would settle. Every use of the instant moves with it.
     - The project's own row timing_margin at every corner, on the margins early and late of the lane's own sampling instant against the model's opening, and the lane rows at the new phase.
   * - N5
     - The warm start held each device at its rise in a start run whose clock stops, whose resets are held and whose data stands still, a state the running chip never sees (14.2 K against 0.0 K in the halves of the 8 GHz buffer's input pair). About 74% of each error was left when the compare started.
     - medium
     - The start run runs the lane as it runs to 10 ns, and each device is held at its mean power from 6 to 10 ns (whole 2 GHz periods) times its own thermal resistance, taken from its thermal node alone. Static devices come out at their static rise by the same rule. The window holds about 32 symbols a phase, so the halves of pairs whose data is balanced in operation (front end, middle slicers, MSB XORs, demultiplexer data pairs, converters) take their mean, and the outer slicers and LSB XORs keep the window's decisions.
     - The thermal target test (tests/test_lane_start.py) on the targets of a start run at typical (tests/cases/lane_start_typical.json). The dividers' force devices and the MSB XOR's off devices are below 0.02 K, xq2 equals xq4, clock pairs and followers are equal within 0.05 K (slicer clock pairs 0.15 K), and the outer slicers' hot halves carry 0.65 to 0.9 of their pair's heat. The lane prints thermal_split_max_k.
   * - N6
     - The noise term of the BER estimate was an assumed 1.5 mV rms added at the slicer input, where the plan takes it from .noise. The estimate moves about 10 decades for 10% of its sigma.
     - medium
     - A .noise run of the front end at each corner (Sparse, since KLU breaks .noise), integrated at the slicer inputs. The slicer's own input noise is stated as assumed.
     - The budget table in doc/model.md says which term is measured and which is assumed, with the run.
   * - N7
     - compare.signal_present, which refuses a lane with no signal, had no test, and changing its or to and passed.
     - medium
     - Tests in which a flat slicer input with the front end's full current and a full swing with 1 mA must each raise, and a full swing with full current passes.
     - tests/test_lane_eye.py. The slip, made alone in a copy, fails test_signal_present_refuses_a_flat_input_or_a_starved_front_end.
   * - N8
     - Twelve of the sixteen 2 GHz demultiplexer outputs drove only the demultiplexer's own 4 fF in the lane, where each branch carries 5 to 15 fF of first-stage load, about 3 to 10 ps on each 2 GHz bit.
     - low
     - Each of the sixteen 2 GHz outputs drives a whole converter (cml2cmos) with 10 fF of route.
     - A deck test that every 2 GHz output has its load (tests/test_lane_deck.py).
   * - N9
     - Rows M4, M11 to M14 and Q3 said their repair went with the flow, which does not bring it, and the README said the reset test fails on any unknown output, which M13 showed false.
     - medium
     - Those rows say that the repair is still to be made, and the README says what the reset test checks.
     - Reading.
   * - N10
     - M1's model stage of at most 6 minutes was unmet (7.1 to 7.8 minutes in the CI run of 21be68c) with nothing in signoff/pending, and listing the lane first in signoff/pam4rx.toml does not change the order, which follows the locked rows.
     - low
     - M1 states the unmet budget, and the claim on the order is dropped here and in signoff/pam4rx.toml. The model bench's workers are capped (N1).
     - The CI wall time in the README (N1).
   * - N11
     - R3 said rows stand in signoff/pending where none does, DR7's untrimmed offset disagreed with the README (16.0 against 12.4 mV), the README listed three commands under two, twelve installed packages were unpinned, a kit path was the default where PDK_ROOT is unset, and two notes cited a scratch script that is not committed.
     - low
     - Each is corrected. requirements.txt pins every installed package, so pip freeze after the install lists exactly its lines. model/spice.py and .ci/run stop with a clear error where PDK_ROOT is unset. doc/clock.md and doc/datapath_cml.md no longer cite the script.
     - Reading. tests/test_spice.py refuses an unset PDK_ROOT, and .ci/run installs requirements.txt on a clean clone.
   * - N12
     - At cold the four CTLE tails were still heating at the end of the start run and kept their last mean, 0.92 K, where the front end's own operating point gives 1.56 K.
     - low
     - The start run now carries the transmitter and the channel, which hold the pads at their common mode.
     - The CTLE tails come out at 1.572 K at cold and 2.165 K at typical against 1.559 and 2.149 K from the front end's operating point (start runs at commit 7d2ce6a, doc/failures/lane-thermal-transient.md). No node keeps a last mean any more.
   * - N13
     - The release deck was not in make crossed, and at fast_hot_low it stopped in its operating point, so nothing showed the release order at the crossings.
     - low
     - The release deck is in make crossed, with a start that converges at every crossing.
     - release_form_max and release_delay_min_ps at each crossing (doc/corners.md).
   * - N14
     - The 4 ps step cap was checked at typical only, against 3 ps rather than a converged run (eye_error_pct went from 0.91% at 2 ps to 2.69%), and not at fast, where 5 ps stopped. The lane in parts was judged on total CPU while four cores stood idle in every CI run.
     - medium
     - A step cap is checked at typical and at fast against a 2 ps run, with both runs recorded, and levers are judged by CI's wall time.
     - The recorded step-cap runs (README).
   * - N15
     - Trim read an undegenerated dummy pair (47 mV at 1 sigma), so +190 mV in trim stopped training.
     - high
     - A copy of the CTLE pair on its emitters carries trim (doc/failures/frontend-trim-dummy-offset.md).
     - Bench trim's rows and the 35 mV trim cases.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff plants in a copy of the project, and each must fail the check named here.

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - Id
     - Slip
     - Fails
     - Covered by
   * - F1
     - The T-coil's halves coupled with the wrong dot (tcoil_dot.patch).
     - spec:return_loss of pam4rx.toml
     - The faults check of pam4rx.toml in the CI run of 50ffe61. The patch is remade whenever the cell is sized again, and tests/test_tcoil.py checks that it applies.
   * - F2
     - The slicer DAC's bits wired to the two emitter nodes the wrong way round, so a positive code lowers the threshold (slicer_dac_sign.patch). Training on the model then does not finish.
     - spec:train_clocks of pam4rx.toml
     - The faults check of pam4rx.toml in the CI run of 50ffe61.
   * - F3
     - The PRBS-7 checker's second tap taken one bit too early, in both the lock check and the reference (prbs_tap.patch).
     - spec:logic_failures of pam4rx.toml
     - The faults check of pam4rx.toml in the CI run of 50ffe61.
   * - F4
     - Both termination resistors drawn 4.43 um long instead of 3.43 um in the front end's layout script (termination_length.patch).
     - lvs of frontend.toml
     - The faults check of frontend.toml in the CI run of 50ffe61, which rebuilds the GDS in the copy. LVS compares resistor lengths within 1%: 3.48 um failed and 3.46 um passed in scratch runs. tests/test_frontend_layout.py checks that the patch applies.

