# Branch compare passed a wrong stream

Each table of the lane's compare searched its own latency and took the one with the fewest errors. The branch compares 24 bits, the MSBs of every eighth symbol, and Gray PRBS-7 holds the same bits in other places. Its LSB is its MSB 64 symbols later, and the Q set's s2_q_msb_00 carries the symbol just before the one on s2_i_msb_00. A branch table that read the LSB, or a branch fed from the Q set, therefore passed with no error at some other latency. On synthetic words both wrong tables gave 0 errors in 24 bits under the free search (tests/test_lane_tie.py).

Only the 4 GHz table, with 512 bits, now searches its latency. The 2 GHz latency follows from it through the demultiplexers' capture edges, each tied to the nearest 4 GHz read edge. The branch latency follows from the 2 GHz one through the deser8 shift edges, moved back by the data delays timed in the run, and through the clk250 edge that loads each word. All rows of a table must give the same latency, or the compare is refused (doc/lane.md). Both wrong tables now fail with 12 to 14 errors in 24 bits on synthetic words. On the raw file of the lane run of commit d97611b at typical (schematic) the true map still gives no error, the LSB table gives 12 errors in 24 bits, and the branch tied to s2_q_msb_00 is refused.

## The tie at slow and cold

In the CI run of commit 71ec3bb the lane compares at slow and cold stopped at the 2 GHz tie ("an instant lies 717.4 ps from the nearest edge" at slow, 665.0 ps at cold). The first divider now leaves reset 670 ps after the 2 GHz dividers at those corners. Each 2 GHz divider makes one transition at its own release and then waits for the 4 GHz clock, so the first read edge after the compare's start found that lone transition as its capture edge. The tie now leaves out leading read edges whose capture lies more than 1.25 of a 2 GHz period before them, and refuses a clock that stops inside the compare (tests/test_lane_tie.py). On the waveforms of that run the 4 GHz and 2 GHz tables then gave no error in 512 bits each at slow and cold.

The same later start moves the branch words about 1 ns later at slow and cold, and the third whole word of the branch is read at 24.1 ns (slow) and 24.5 ns (cold), after the 24 ns the deck then ran. The lane now runs 2.5 ns past the last symbol, to 25 ns.
