# Release deck: no operating point at fast_hot_low

benches/release.sp starts each of its eight runs from the operating point with rst high. At fast_hot_low (ff, bcs, 2.375 V, 110 C) that operating point failed: the first Newton iteration met a NaN in an HBT's temperature limit, and dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed after it, with NaN on every die node. The deck printed no figure, so it was left out of `make crossed`. The same deck found its operating point by dynamic gmin stepping at the other two crossings and at the four locked corners. Without the 1 Gohm shunt it failed at fast_hot_low as well.

The cause is the start, not the circuit. The reset state has one solution, because every latch tail is off and the force devices hold qi=0 and qq=0. From 0 V on every node, however, the continuation at this corner does not reach it. We checked the operating point alone, in a copy of the deck at fast_hot_low:

| Nodesets | Result | CPU (s) |
|---|---|---|
| none | every method failed | 93 |
| vcc_die, vdd_die, vss_die | dynamic gmin stepping completed | 1.0 |
| rst, rst_d4 | true gmin stepping completed | 2.2 |
| rails and resets | dynamic gmin stepping completed | 1.0 |
| rails, resets and the latch collectors of all three dividers at their reset levels | true gmin stepping completed | 2.4 |

Every start that converged gave the same solution, within 2 nV on every node printed (vbt, rails, resets, latch collectors and clock lines).

The deck now sets nodesets on the die rails at {vdd}, {vcmos} and 0 V and on rst and rst_d4 at {vcmos}, their levels in reset. A nodeset only guides the first iterations, so the circuit and its solution are unchanged. The figures at the four locked corners came out as before (doc/clock.md).
