# Word map

The map below ties every received bit to the symbol it carries. The lane's compare reads these tables (model/wordmap.py), and the training logic will use the same map, so a wrong order of I and Q symbols fails the lane.

Symbol k is the k-th PAM4 symbol sent. The I slicers sample the even symbols on the rising edge of the 8 GHz slicer clock and the Q slicers the odd ones on the falling edge. Each symbol carries two Gray-coded bits, MSB first. A stream is named by its phase (i, q), its bit (msb, lsb) and the demultiplexer outputs it passed (0 for q0, 1 for q1).

In each table a row gives the symbol offset and the bit: at sampling edge n the stream carries that bit of symbol P n + offset + L, where P is the number of symbols per sampling period and L is one latency shared by every row of the table. The compare searches L once for the whole table and counts the errors of every row at that L.

## How the order arises

The first divider leaves reset with qi rising on a rising edge of the slicer clock and qq rising on the next falling edge, so qq lags qi by one 8 GHz half period. The I demultiplexers take the clock buffered from qq and the Q demultiplexers the one from qi. A demux_cml sends the bit present at its clock's rising edge to q0 and the bit at the next falling edge to q1, and both outputs change after that falling edge. At a rising edge of the I clock the I demultiplexers therefore show the I symbols of the two previous 8 GHz cycles, while the Q demultiplexers, read on the last rising edge of the Q clock before it, show the Q symbols one 8 GHz cycle earlier. The word therefore runs Q, I, Q, I and not I, Q, I, Q.

## 4 GHz streams

Read on the rising edges of the 4 GHz demux clocks, as above. P = 4.

| Stream | Offset | Bit |
|---|---|---|
| `s4_q_msb_0` | 0 | MSB |
| `s4_q_lsb_0` | 0 | LSB |
| `s4_i_msb_0` | 1 | MSB |
| `s4_i_lsb_0` | 1 | LSB |
| `s4_q_msb_1` | 2 | MSB |
| `s4_q_lsb_1` | 2 | LSB |
| `s4_i_msb_1` | 3 | MSB |
| `s4_i_lsb_1` | 3 | LSB |

## 2 GHz streams

Read on the rising edge of clk2g, the deserialiser's clock. P = 8.

| Stream | Offset | Bit |
|---|---|---|
STREAM2

## Branch at 250 MHz

The deser8 word of the branch carried in transistors, read on the falling edge of clk250. P = 64.

| Word bit | Offset | Bit |
|---|---|---|
BRANCH
