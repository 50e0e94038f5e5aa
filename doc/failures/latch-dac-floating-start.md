# Latch: no operating point at code +63

At fast_hot_low (commit acf2372, 16 mismatch samples) the latch bench's run at code +63 found no operating point in samples 1, 6, 11 and 13. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point failed in turn, with NaN on every node of the bias cell and the clock buffer. The same samples had converged at code 0 a moment before.

A DAC source whose two switches are both off leaves its emitter floating. At code +63 that is both sources on emitter_p in every bit, and each bit's moved_n node with them, held only by the leakage of the off sign switch. Run alone in sample 1, code +63 failed with the input held at 0, 301 and 310 mV and converged at 200, 290, 300, 320 and 400 mV, so the failure followed the path of the continuation and not the circuit. Over 36 runs of samples 1, 6, 11 and 13 (codes +63, -63 and 0 at several input levels) the bench's start failed 9 times, all at code +63. A nodeset on the bias cell failed 10 times and a balanced clock start twice, once in a run that had converged before. More gmin steps, more source steps, a higher iteration limit and other settings of the transient operating point each left all 9 failing.

The bench now gives every DAC source node a nodeset: 0.45 V (float_level, near the level at which the floating nodes settle at this crossing) for a source that its code turns off, and the running levels (0.15 V at the emitter, 0.02 V at the switch) for the others. All 9 failing cases then converged, and so did 192 operating points over the seven corners (samples 1 to 8, codes +63, -63 and 0). At commit 358ee61 every sample ran to the end at typical, slow and the three crossings. The nodes are named inside the slicer cell, so the bench must follow any change to its DAC. The nodesets also changed the state in which the operating point leaves the master latch, which moves the thresholds by a few mV through self-heating (doc/slicer.md, open points).
