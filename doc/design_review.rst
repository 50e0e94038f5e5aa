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
     - The frontend bench prints ctle_vbc_fwd_mv and the model bench prints slicer_vbc_fwd_mv at every corner. The cold corner leaves 0.2 V across the clocked tails of the slicer and the first divider, below the 0.3 V rule; this is open and recorded in doc/slicer.md and doc/clock.md.
   * - DR2
     - One 4 GHz phase for all four first-stage demultiplexers samples one stream set near its transitions.
     - high
     - Each div2_cml brings out both quadrature outputs. The I streams are demultiplexed on the phase that toggles on the 8 GHz fall and the Q streams on the one that toggles on the rise.
     - The lane compare reads all eight 4 GHz streams and prints demux_margin_ps. The lane has not run to its compare yet (signoff/pending).
   * - DR3
     - A quantile search to exactly 25% or 50% stops inside a level of Gray PRBS-7.
     - high
     - The search takes the first and last codes with 23 to 27% (48 to 52%) beyond the slicer and sets the threshold midway.
     - The level shares of Gray PRBS-7 (31, 32, 32, 32 of 127) are a unit test (tests/test_sources.py). The search belongs to the logic, which is not built yet.
   * - DR4
     - 63 codes of 4.0 mV give exactly the 252 mV range minimum.
     - high
     - Step at least 4.0 mV in every sample and corner, about 4.2 mV at typical.
     - The model bench prints slicer_step_mv and slicer_range_mv per corner (4.30 mV and 271 mV at typical). The latch bench with mismatch samples is not built yet.
   * - DR5
     - If the model seeds its own slicer offsets, the trim codes are wrong for the lane's transistors.
     - medium
     - The model takes each slicer's offset from the transistor slicer at the same corner.
     - The model bench measures the offset with model/slicer_measure.py, and a missing or garbled slicer measurement fails (tests/test_slicer_measure.py).
   * - DR6
     - A switch across the CTLE outputs cannot short them in trim.
     - medium
     - In trim the CTLE tail moves to a dummy pair at the input common mode that shares the loads.
     - The frontend bench prints trim_residual_mv with a PRBS applied (0.11 mV at typical).
   * - DR7
     - Centring near the outer eye's upper edge runs off the DAC.
     - medium
     - Untrimmed offset held to 10 mV, h0 held to 200 to 250 mV, and an end code with no error counts as an edge.
     - The model bench prints largest_code per corner. h0 is 309 mV at typical, above the plan's 250 mV, because the DC gain row sets a floor; the thresholds still fit the DAC. The centring flag belongs to the logic, not built yet.
   * - DR8
     - One peaking zero leaves too much ISI for a 40 mV eye budget.
     - medium
     - A low-frequency shelf near 400 MHz in the same emitter network.
     - The model bench prints isi_sum_mv, eye_worst_mv (peak distortion) and eye_model_mv (the lane's PRBS-7). Rows eye_slow and model_agreement.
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
     - tests/test_compare.py (a swapped map must fail). The lane has not run to its compare yet (signoff/pending), so the map of doc/word_map.md is derived from the cells' edges and not yet confirmed in a lane run.
   * - R2
     - Coarse search cannot isolate an outer slicer by parking the other one inside the signal.
     - high
     - The centre threshold is set first. The upper slicer then counts MSB=1 with LSB=0 and the lower one MSB=0 with LSB=0, and neither is parked.
     - Not built yet: the rule stands in signoff/pending (coarse-search-order) for the logic.
   * - R3
     - Return-loss and CTLE rows can pass on the schematic while the requirement is on the extracted front end.
     - high
     - A configuration of kind analog for the drawn front end, with DRC, LVS and the same rows on its extracted netlist.
     - Not built yet: the rows stand in signoff/pending, and so does the analog configuration.
   * - R4
     - Deserialiser and gearbox use the same 250 MHz edge with no agreed timing.
     - medium
     - The gearbox captures on the falling edge of clk250, and the flow constrains its inputs with the deser8 output delays measured at the corners.
     - Not built yet: the rule stands in signoff/pending (gearbox-capture). The lane reads the branch on the falling edge of clk250.
