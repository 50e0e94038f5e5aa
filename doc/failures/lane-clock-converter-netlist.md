# Lane clock converter dropped from the netlist

The clock variant of the CML-to-CMOS converter was first a branch of cells/cml2cmos.sp under `.if (clock == 0)`. ngspice decides `.if` from global parameters only, so the instance with clock=1 got both branches and stopped with "device already exists". We moved the clock front end into a second subcircuit in the same file, cml2cmos_clock, sharing a receiver subcircuit with the data variant.

That still fails in signoff's runs: its netlist keeps only the subcircuits that a listed cell uses, so cml2cmos_clock is dropped and the lane stops with "unknown subckt". The fix is to make the clock converter a listed cell of its own, with its receiver, and run the lane again. Until then every lane row stands in signoff/pending.
