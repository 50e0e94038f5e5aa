# Bias: slicer operating point fails at the slow corner

The first PTAT plus CTAT version of the bias cell used a self-biased ΔVbe core with a start-up circuit, summed its currents in wide 1 µm PMOS mirrors and fed the unit from them. Alone it solved at every corner. In the slicer benches at the slow corner the operating point failed for code +63, code −63, the swing run and the clock-to-output run: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all gave up, with NaN on every node.

At the slow corner the slicer deck already starts with a NaN in its first Newton iteration (a VBIC temperature), with the old bias cell too, so ngspice always falls back to gmin stepping there. The old cell has no state of its own to find and survived every time. The new cell added a core with a zero-current state, and PMOS mirrors that can drive milliamps into the unit while gmin drags their gates towards ground. Small changes (a resistor length, one more wire load) moved the failures between decks, which is what a fragile continuation looks like.

We replaced the core by a loop-free chain: the reference stack is fed from vcc through a resistor, the CTAT device follows it, and the PTAT pair is fed from the mirror with a loop gain well below one, so there is no zero-current state and no start-up circuit. Every mirror keeps 0.1 V of source degeneration, which limits what it can push during the continuation. Six slicer decks at the slow corner, each with the cell's resistors scaled in ten small steps, now all solve by dynamic gmin stepping, as they do with the old cell. A variant with four HBT instances on each side of the PTAT pair, meant to average the kit's per-instance mismatch, failed two of 24 such runs again and was dropped.
