# Branch compare passed a wrong stream

Each table of the lane's compare searched its own latency and took the one with the fewest errors. The branch compares 24 bits, the MSBs of every eighth symbol, and Gray PRBS-7 holds the same bits in other places. Its LSB is its MSB 64 symbols later, and the Q set's s2_q_msb_00 carries the symbol just before the one on s2_i_msb_00. A branch table that read the LSB, or a branch fed from the Q set, therefore passed with no error at some other latency. On synthetic words both wrong tables gave 0 errors in 24 bits under the free search (tests/test_lane_tie.py).

Only the 4 GHz table, with 512 bits, now searches its latency. The 2 GHz latency follows from it through the demultiplexers' capture edges, each tied to the nearest 4 GHz read edge. The branch latency follows from the 2 GHz one through the deser8 shift edges, moved back by the data delays timed in the run, and through the clk250 edge that loads each word. All rows of a table must give the same latency, or the compare is refused (doc/lane.md). Both wrong tables now fail with 12 to 14 errors in 24 bits on synthetic words. On the raw file of the lane run of commit d97611b at typical (schematic) the true map still gives no error, the LSB table gives 12 errors in 24 bits, and the branch tied to s2_q_msb_00 is refused.
