# Latch: trim search went the wrong way

In the latch bench at slow_transistors_fast_passives (commit acf2372, 16 mismatch samples), sample 10 had a threshold of -32.7 mV at code 0. The slicer therefore read ones with its inputs shorted, and the trim had to go to positive codes. The bisection went through codes -32, -16, -8, -4, -2 and -1 instead and ended on code -1. Its threshold lay below the ±8 mV window of the final run, so the run saw only ones and the bench printed the window edge, 7.0 mV, as the offset after trim. The true offset at code -1 was about 37 mV.

The bisection between -63 and +63 starts at code 0. The bench did not run that probe but took its decision from the code-0 threshold run. A threshold beyond the first ±32 mV window moves that run's window by 48 mV, and for that case the bench set the decision with `let zero_ones = run_threshold < 0`. In a `let` ngspice does not evaluate `<` as a comparison (a test deck left the vector unset, where `lt` and an `if` both work), so the line did nothing and the decision stayed that of the first level of the moved window (-48 mV), which read zeros. Every probe on the negative side then read ones, and the bisection closed in on codes -1 and 0. No other sample had needed a moved window at code 0, which is why only an offset beyond about 30 mV went wrong. A threshold outside the final window was only reported in the log, not counted as a failure.

The bisection now runs its probe at code 0 with the inputs at zero, as the logic does, and searches on the side that this decision gives. Both codes of the final pair are measured in a ±16 mV window centred on zero input. A threshold outside it moves the window by 24 mV, up to three windows, and a threshold that none of them holds voids the sample (no figures). The bench takes a forced offset (`forced_offset`, in series with inn), and `make latch-forced` runs it at +40 and -40 mV. Both signs now trim to within the latch_offset row (doc/slicer.md), and at commit 358ee61 sample 10 at slow_transistors_fast_passives trims to code 7 and 0.3 mV.
