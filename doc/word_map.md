# Word map

The map below ties every received bit to the symbol it carries. The lane's compare reads these tables (model/wordmap.py), and the training logic decodes its words by the same map (doc/logic.md), so a wrong order of I and Q symbols fails the lane.

The 4 GHz table follows from the divider's reset state and the demultiplexer's edges alone. The 2 GHz and branch tables also rest on the block delays measured at typical (in the typical lane run of d97611b the 4 GHz clocks crossed about 36 ps after the slicer clock and the I set's 2 GHz clock about 86 ps after it, and an earlier run at typical gave 181 ps through the clock converter). The lane runs at all four corners recorded in the README compared all three tables through this map with no error: 256 symbols on the 4 GHz streams, 512 bits on the 2 GHz streams and 24 bits of the branch at each corner.

Symbol k is the k-th PAM4 symbol sent. The I slicers sample the even symbols on the rising edge of the 8 GHz slicer clock and the Q slicers the odd ones on the falling edge. Each symbol carries two Gray-coded bits, MSB first. A stream is named by its phase (i, q), its bit (msb, lsb) and the demultiplexer outputs it passed (0 for q0, 1 for q1).

In each table a row gives the symbol offset and the bit: at sampling edge n the stream carries that bit of symbol P n + offset + L, where P is the number of symbols per sampling period and L is one latency shared by every row of the table. The compare searches L once for the whole table and counts the errors of every row at that L.

## How the order arises

The first divider leaves reset with qi rising on a rising edge of the slicer clock and qq rising on the next falling edge, so qq lags qi by one 8 GHz half period. The I demultiplexers take the clock buffered from qq and the Q demultiplexers the one from qi. A demux_cml sends the bit present at its clock's rising edge to q0 and the bit at the next falling edge to q1, and both outputs change after that falling edge. At a rising edge of the I clock the I demultiplexers therefore show the I symbols of the two previous 8 GHz cycles, while the Q demultiplexers, read on the last rising edge of the Q clock before it, show the Q symbols one 8 GHz cycle earlier. The word therefore runs Q, I, Q, I and not I, Q, I, Q.

## Forms of the map

The tables below are form 0, the form of the lane. Each stream set has its own 2 GHz divider (doc/clock.md). The I set's toggles on the rising edges of c4i and the Q set's on the falling edges of c4q. Both leave reset some hundreds of ps before the first divider, which makes c4i and c4q (doc/clock.md). While the first divider is held, c4q is static low, so the Q divider's clock is high and it takes its first state as soon as it is free. The I divider's clock is low, so it waits for the first rising edge of c4i. c2q then leads c2i by 62.5 ps whatever the phase of the release, which is form 0. benches/release.sp checks this at eight release phases over one 8 GHz period at every corner.

The logic does not assume a form. It tries four forms in its PRBS-7 lock and keeps the one that locks. In form f the I streams keep the offsets of the 2 GHz table, and every Q stream carries the symbol 4f later than its offset says (0, 4, 8 or 12 symbols). A Q bit whose symbol lies past the end of the word carries a symbol of the next word.

| Form | Q set against the I set | Arises from |
|---|---|---|
| 0 | as in the tables | the release order of the dividers |
| 1 | 4 symbols later | not from the dividers, kept in the search |
| 2 | 8 symbols later | not from the dividers, kept in the search |
| 3 | 12 symbols later | not from the dividers, kept in the search |

deser8 takes its data with the timing of form 0. In the lane runs of acf2372 (README) the I and Q sets kept at least 122 ps from a shift edge at its first flip-flop. No fixed shift of that timing could give two forms 100 ps each, since the Q set's margins in forms 0 and 1 summed to only 202 to 232 ps in those runs.

The logic bench feeds the RTL each of the four forms (doc/logic.md). The lane runs at every corner are form 0.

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

Read on the rising edges of each set's own 2 GHz clock, as the 4 GHz streams are: the I streams on every rising edge of c2i, the Q streams on the last rising edge of c2q before each of those. A 2 GHz demultiplexer's outputs change just after the falling edge of its clock, so the rising edge lies midway between changes. The deserialisers take the CMOS copies of these streams on the rising edge of clk2g at their first flip-flop, where the data arrives through a delay chain that puts it near the middle of the shift period (doc/cmos.md). The lane prints that distance for the branch (deser_margin_i_ps) and, through the same delay, for the Q set's converter output (deser_margin_q_ps). P = 8.

The 2 GHz dividers toggle on the rising edges of c4i (I set) and the falling edges of c4q (Q set), so one 2 GHz period covers two periods of the table above. Each 2 GHz demultiplexer splits one 4 GHz stream into its bits at the rising and falling edges of the 2 GHz clock. Stream names end in the two demultiplexer outputs passed, the 4 GHz one first.

| Stream | Offset | Bit |
|---|---|---|
| `s2_q_msb_00` | 0 | MSB |
| `s2_q_lsb_00` | 0 | LSB |
| `s2_i_msb_00` | 1 | MSB |
| `s2_i_lsb_00` | 1 | LSB |
| `s2_q_msb_10` | 2 | MSB |
| `s2_q_lsb_10` | 2 | LSB |
| `s2_i_msb_10` | 3 | MSB |
| `s2_i_lsb_10` | 3 | LSB |
| `s2_q_msb_01` | 4 | MSB |
| `s2_q_lsb_01` | 4 | LSB |
| `s2_i_msb_01` | 5 | MSB |
| `s2_i_lsb_01` | 5 | LSB |
| `s2_q_msb_11` | 6 | MSB |
| `s2_q_lsb_11` | 6 | LSB |
| `s2_i_msb_11` | 7 | MSB |
| `s2_i_lsb_11` | 7 | LSB |

## Branch at 250 MHz

The deser8 word of the branch carried in transistors (stream `s2_i_msb_00`), read on the falling edge of clk250, which lies halfway between two parallel loads. The deserialiser shifts on the rising edge of clk2g and loads on the rising edge of clk250, with q7 the newest bit and q0 the oldest, so the word holds every eighth symbol of that stream's phase. P = 64.

| Word bit | Offset | Bit |
|---|---|---|
| `w0` | 0 | MSB |
| `w1` | 8 | MSB |
| `w2` | 16 | MSB |
| `w3` | 24 | MSB |
| `w4` | 32 | MSB |
| `w5` | 40 | MSB |
| `w6` | 48 | MSB |
| `w7` | 56 | MSB |
