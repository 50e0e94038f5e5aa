# Lane clock converter dropped from the netlist

The clock variant of the CML-to-CMOS converter was first a branch of cells/cml2cmos.sp under `.if (clock == 0)`. ngspice decides `.if` from global parameters only, so the instance with clock=1 got both branches and stopped with "device already exists". We moved the clock front end into a second subcircuit in the same file, cml2cmos_clock, sharing a receiver subcircuit with the data variant.

That still failed in signoff's runs. Its netlist for a cell keeps the subcircuit named after the cell and what it uses from its own file, so cml2cmos_clock was dropped and every lane run stopped at its first line with "unknown subckt".

Each of the three subcircuits is now a listed cell in a file of its own: cml2cmos, cml2cmos_clock and cml2cmos_receiver, which the other two instantiate.
